The supply above 2 GHz: a rail for the coils failed headroom, dampers across the post-amplifier coils kept it
==============================================================================================================

Failure
-------

The supply rows stopped at 2 GHz, just under the post-amplifier loads'
resonance. Swept to 5 GHz (benches/psrr.sp and benches/cathode.sp since
09f00e6), the extracted front end of that commit, with no change to its
circuit, read -19.1 dB of supply to differential output at ff_cold and
500 uA, at 2805 MHz, and each output carried +10.8 dB of common-mode supply
ripple there. The cathode path read -26.8 dB at 2809 MHz (ff_cold, 500 uA).

Cause
-----

Each post-amplifier load is R_L in series with a 5 nH coil to vdd, and the
output node's capacitance closes a parallel resonance with the coil near
2.8 GHz, where the coil is about 88 ohm. Ripple on vdd enters at the coil's
supply end and rises by the resonance's Q at the outputs, alike on both.
Whatever the two sides do differently then turns that common mode into a
difference: on the extracted core of 09f00e6 the outputs coupled unequally to
the two taps (design note "Core: the outputs' coupling to the taps balanced,
and the input clamps drawn"), which is why the extraction read 6.3 dB worse
than the schematic at ff_cold.

Attempts
--------

Each attempt is a commit on main's history. Its figures come from ``signoff
sim signoff/tia.toml psrr cathode --corner C -j 1 --samples 0`` (with
``--schematic`` for the schematic) or, at the crossings, from ``signoff sim
benches/records/corner_runs.toml ... --corner C`` with the benches named, run
in a copy of the commit made by ``git archive`` and ``make build``.

1. **A filtered rail** (6426021): the TIA coils on a rail of 4.8 ohm and five
   28.8 um MIM units, and 100 ohm dampers across the post-amplifier coils.
   The rail's drop lowers the TIA's taps, which set the post-amplifier's
   input common mode, and with it the tails' VDS: headroom read 47.16 mV at
   ss_hot_rclow, where the bias currents run about 1.5 times their typical
   value, against the row's 50 mV. The cathode path at ff_hot_rchigh and
   500 uA read -29.33 dB. A rail of the plan's 10 ohm would drop more.
   Dropped.
2. **Dampers alone, 50 ohm** (45a8e54): no rail, a resistor across each
   post-amplifier coil, in a block of its own (spice/coil_damper.spice).
   Headroom at ff_hot_rchigh 90.92 mV; supply -34.00 dB there; the cathode
   path at ff_hot_rchigh and 500 uA -29.985 dB, still missed.
3. **Dampers of 33 ohm** (13b4e33): six 200 ohm stripes of high-resistance
   poly in parallel on each side. The cathode path at ff_hot_rchigh and
   500 uA read -30.21 dB and the supply at ss_cold_rclow -32.05 dB, both met;
   at the four locked corners the supply read -31.70 dB at worst (ff_cold)
   and the outputs' common mode -0.50 dB at worst, at 10 kHz, where the
   outputs follow vdd through their loads.

33 ohm holds the resonance's Q under 1 and carries only the coil's own DC
drop (about 3 mV), so it costs no headroom and no power, and draws no MIM
area. Its cost is bandwidth: the coil's peaking is mostly spent, and the
extracted bandwidth at 500 uA fell from 2041 to 1771 MHz at tt and from 1347
to 1325 MHz at ss_hot (e3799b7, design note "Core: the outputs' coupling to
the taps balanced, and the input clamps drawn", against run A of the
datasheet on 78779ab), still above the rows' 750 and 1000 MHz.

Before and after the balance
----------------------------

Worst of 0 and 500 uA over 10 kHz to 5 GHz, dB. 09f00e6 has neither the
balance nor the dampers; 13b4e33 has the dampers on the unbalanced core;
78779ab has both (the extracted figures are run A's, the schematic's from
the same commands as the others, on 78779ab).

.. list-table:: Supply to differential output
   :header-rows: 1

   * - Corner
     - 09f00e6 extracted
     - 09f00e6 schematic
     - 13b4e33 extracted
     - 13b4e33 schematic
     - 78779ab extracted
     - 78779ab schematic
   * - tt
     - -24.20
     - -37.78
     - -37.91
     - -38.96
     - -38.95
     - -38.95
   * - ss_hot
     - -30.13
     - -35.05
     - -35.10
     - -35.06
     - -34.12
     - -35.06
   * - ss_cold
     - -28.98
     - -37.35
     - -36.61
     - -37.36
     - -34.55
     - -37.34
   * - ff_cold
     - -19.13
     - -25.45
     - -31.70
     - -32.32
     - -37.38
     - -32.32

.. list-table:: Outputs' common mode per volt of vdd, extracted, worst over the band
   :header-rows: 1

   * - Corner
     - 09f00e6
     - 13b4e33
     - 78779ab
   * - tt
     - +9.31 dB at 2805 MHz
     - -0.52 dB at 10 kHz
     - -0.52 dB at 10 kHz
   * - ss_hot
     - +7.16 dB at 2805 MHz
     - -0.72 dB at 10 kHz
     - -0.72 dB at 10 kHz
   * - ss_cold
     - +8.34 dB at 2805 MHz
     - -0.54 dB at 10 kHz
     - -0.54 dB at 10 kHz
   * - ff_cold
     - +10.79 dB at 2805 MHz
     - -0.50 dB at 10 kHz
     - -0.50 dB at 10 kHz

The schematic's own figures do not move with the balance, as they should
not. Without dampers the extraction read 6.3 dB (ff_cold) to 13.6 dB (tt)
worse than the schematic; with them the gap is at most 1.1 dB at the
unbalanced core, and the balance moves the extraction by a few dB either way: it gains
5.7 dB at ff_cold, where the unbalanced core was worst, and loses 1.0 dB at
ss_hot and 2.1 dB at ss_cold, where the extraction now reads above the
schematic. The worst corner moves from -31.70 dB (ff_cold) to -34.12 dB
(ss_hot).

No commit has the balance without the dampers on the 5 GHz benches, so that
case is not given here.

The cathode path on the schematic
---------------------------------

Run on the schematic, the cathode path reads about -15 dB (09f00e6, ff_cold)
and -20 to -23 dB with the dampers (13b4e33 and 78779ab, every corner),
against -32 to -36 dB extracted. The dummy's 150 fF MIM is sized with ref's
wiring to pdr counted in, which only the extraction holds, so on the
schematic pd and ref see different capacitances to the cathode node. The row
is judged on the extraction; the schematic's figure is no design figure.

Fix
---

spice/coil_damper.spice, instanced in rx_open across the two post-amplifier
coils. The model follows (70b6c56): r_damp is read from the damper alone in
the model bench's coil run, enters the post-amplifier's fitted load, and sits
across each coil in the Verilog-A; the model's block runs carry the damper
as rx_open does. The planted fault small_postamp_coils, which the model
bandwidth row caught while the coils peaked, is no longer caught: with the
dampers, 1 nH coils move the bandwidth by less than the row's 10 %. It stays
in, listed as a miss in signoff/pending, and the fault undamped_postamp_coils
(the dampers left out of the top level) guards the dampers.
