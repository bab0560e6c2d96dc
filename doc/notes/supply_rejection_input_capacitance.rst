Supply rejection fell to -23 dB at 2 GHz with unlike input loads
================================================================

Once the integrator stopped passing supply ripple to the main sink, the
supply-rejection row (``psrr``: 1 V AC on vdd, the cathode and pdr on their
own quiet node, worst differential output per volt from 10 kHz to 2 GHz) had
its worst point at the top of the band. On commit 33c363c, which holds the
new integrator with the inputs loaded as in the first version, ``signoff sim
signoff/tia.toml psrr --corner tt,ss_hot,ss_cold,ff_cold --at iavg=0,500u``
read -23.1 dB at ff_cold, -25.3 dB at tt and -30.0 dB at ss_cold, each at
2 GHz, against a limit of -30 dB.

Cause
-----

vdd reaches both TIAs alike through their loads and coils, and each TIA's
loop turns it into a current through Rf and Cf into its own input. How much
of that current shows at the output depends on the input's capacitance,
so a difference in capacitance between pd and ref at 2 GHz leaves a
difference between the taps that the post-amplifier amplifies. The first
version loaded pd with the main sink's drain (40 um, 0.5 um long) and 25 fF
of wire estimates (the sink's route and pd's), and ref with the pedestal's
drain (10 um, 1 um long) and 10 fF, about 35 fF apart at tt.

Fix
---

dcoc carries a switched-off copy of each sink on the other input (the main
sink's size at ref, the pedestal's at the sink's drain, gate and source at
vss), and rx_open an equal route estimate for the pedestal at ref. On commit
a86c3b6 the same command read -30.9 dB at ff_cold and -32.4 to -34.3 dB
elsewhere, with no photocurrent.

The remaining imbalance was then the drawn core's own (design note "Cathode
path: in and ref loaded unlike in the drawn core"), whose fix also brought
this row to -31.0 dB at ff_cold and -35.1 to -39.8 dB elsewhere on commit
75f7542. ff_cold keeps the least margin, because the photodiode is an ideal
150 fF in this testbench while the dummy's MIM follows the kit's capacitor
corner, which is low at ff_cold. A photodiode that followed the
same corner would sit closer to the dummy.
