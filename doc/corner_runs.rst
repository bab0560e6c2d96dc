Corner runs outside CI
======================

CI holds the front end to its rows with ``signoff run signoff/tia.toml`` at
the four locked corners, where the resistor and capacitor corners follow the
transistors, and with a 30-sample mismatch run at tt. Three longer runs close
the corners beyond that: the crossings of transistor and passive corners, a
300-sample mismatch run at three corners, and bright bursts through the
whole front end. Each is a make target that runs ``signoff sim`` on
benches/records/corner_runs.toml and writes its tables into doc/records/,
which are included below.

The configuration includes signoff/tia.toml, so every bench, cell and row is
the one that CI runs, and adds the four crossing corners and a signed-offset
bench with a printed-only row; the overload record runs the overload row's
own bench at more burst currents. It lives outside signoff/
because CI runs every configuration there. It is meant for ``signoff sim``
only, since ``signoff run`` on it would run every row at six corners.

============  ===============================================  ======================
Target        Runs                                             Wall time, 2 at a time
============  ===============================================  ======================
crossings     rows of the front end and block benches at the   5 min 18 s
              four crossings
mismatch      offset at 0 and 500 uA, 300 samples, tt, ss_hot  34 min
              and ff_cold, and five runs at tt for the
              leading terms
overload      bursts of 1, 2, 3 and 5 mA held 10 us, at the    3 min 58 s
              four locked corners
records       all three in turn
============  ===============================================  ======================

The wall times are the sums of the commands' times in the records of commits
78779ab (crossings and overload) and 363854a (mismatch), with the default
``RECORD_JOBS``, each record run beside others on
the same 8 cores (the mismatch record beside the others for part of its run),
so they are longer than a record run alone. Each generated file names the
commit and the commands that made it, with their exit status and wall time. A run that fails or prints something
unexpected shows there, and a missing log stops the table script with an
error. ``RECORD_JOBS`` sets the simulations that each ``signoff sim`` call
keeps going at once (default 2).

Crossings
---------

The crossings pair slow transistors with fast passives and the reverse, at the
low supply. Two more take the hot end with low-resistance poly, where the
beta multiplier's current rises about 1.5 times: a design review found the
headroom row missed there (design note "Headroom lost at hot,
low-resistance corners"), so both stay in this target.

=============  =======  =======  =====  ============
Corner         Process  vdd (V)  T (C)  res and cap
=============  =======  =======  =====  ============
ss_cold_rclow  ss       1.62     0      low
ff_hot_rchigh  ff       1.62     100    high
ss_hot_rclow   ss       1.62     100    low
ff_hot_rclow   ff       1.62     100    low
=============  =======  =======  =====  ============

The front-end benches run once at each crossing with every row that signoff
attaches to them. Besides ac, noise, thd, tia_loop and headroom we run loop,
ota and startup, because stability and start-up are what a crossing most
often breaks, and they take seconds. The block benches run at tt and at every
crossing. The OTA block bench drives its input pair from an ideal 10 uA, and
its unity-gain window of 5 to 10 MHz is narrow, so it runs again at each
crossing with the iota current that the bias block bench gives at that corner.

.. include:: records/crossings.rst

The crossings above are from ``make crossings`` on commit 78779ab. The rows
judge the noise, the supply rejection and the cathode path at 0 and 500 uA
of average photocurrent, as CI does, and the supply and cathode rows from
10 kHz to 5 GHz.

Every row is met at every crossing. On commit 3bb9224, with the rows ending at
2 GHz and no dampers across the post-amplifier coils, two figures missed:
the supply rejection at ss_cold_rclow (-29.83 dB) and the cathode path at
ff_hot_rchigh (-29.28 dB), both at 500 uA. With the dampers and the
outputs' couplings to the taps balanced they read -35.96 and -34.43 dB; the
worst supply figure of the crossings is now -33.99 dB at ff_hot_rchigh. The
attempts on the way, a filtered rail and 50 ohm dampers, are in the design
note "The supply above 2 GHz: a rail for the coils failed headroom, dampers
across the post-amplifier coils kept it".

The headroom is smallest at ss_hot_rclow (52.4 mV, the post-amplifier tails;
design note "OTA cascode-gate reference out of headroom at hot,
low-resistance corners" gives the OTA fix that this run followed), the
bandwidth at ff_hot_rchigh (1296 MHz, against 1325 MHz at ss_hot) and the
transimpedance at ss_cold_rclow (63.56 dBohm, because the low resistor corner
shortens Rf). The noise is highest at ss_hot_rclow: 372.4 nA at 500 uA and
321.5 nA at 0 uA, and 366.7 nA at ff_hot_rclow at 500 uA. The larger bias
current there raises the sinks' and the post-amplifier's share, and the main
sink's noise grows with its current. That is under the specification's
400 nA, and over the 360 nA that we aimed at for ss_hot at 500 uA.

The bias block delivers up to 1.57 times its tt current at ss_hot_rclow,
since its beta multiplier is set by a poly resistor. The OTA block bench,
with its own load estimates, reaches 8.7 MHz with the bias block's current
at ss_cold_rclow and ss_hot_rclow, and 52 to 60 degrees of margin alone; in
place, with the offset loop closed, its phase margin row reads 79.2 to
82.3 degrees at the crossings.

Mismatch
--------

signoff draws the mismatch of sample n with seed n, so every bench, corner
and copy sees the same draw for the same sample. The offset bench prints the
magnitude that the offset row judges. The signed bench (offset_signed) is the
same circuit and prints the signed offset, from which the mean and sigma are
taken. Its row is printed only and has no limit. The table script checks that
the signed bench repeats the offset bench's draws sample by sample.

The leading terms come from copies of the project under
build/records/mismatch/, in which the kit's mismatch is removed from a pair of
devices. Every device subcircuit of the kit (in
``$PDK_ROOT/sky130A/libs.tech/combined``) divides its mismatch terms by the
square root of the device area times ``mult`` (1/sqrt(W·L·mult) for the
MOSFETs), and ``mult`` enters nothing else. The copy appends
``mult=1e12`` to the two instance lines, which shrinks their mismatch by a
factor of a million and leaves their nominal behaviour and every other
device's draw as they were. Note that ngspice's own ``m=`` is a different
thing, since it multiplies the device and shares one draw. The product's files
are never changed.

==========  ===============  ========================================
Variant     File             Devices without mismatch
==========  ===============  ========================================
tia_pair    spice/tia.spice  XM1, the input device of the TIA and of
                             the dummy TIA
ota_pair    spice/ota.spice  XM1 and XM2, the OTA's input pair
ota_fold    spice/ota.spice  XMP1 and XMP2, the OTA's fold sources
ota_mirror  spice/ota.spice  XMN3 and XMN4, the mirror at the bottom of
                             the fold
==========  ===============  ========================================

The copies and their reference run use ``--schematic``, so the terms stay
comparable once tia_core is simulated from its extraction. The term of a
variant is the sigma of the per-sample difference between the reference and
the copy, and its share is that term's variance over the reference's.

.. include:: records/mismatch.rst

The figures here are from ``make mismatch`` on commit 363854a, whose circuits
are those of commit 78779ab, with the anti-windup in dcoc. The worst of 300
samples is 4.57 mV (ss_hot, 500 uA) against the specification's 10 mV, and
sigma is 1.27 to 1.36 mV at the three corners. The mean of +0.12 to
+0.16 mV is the offset that the front end has without mismatch (outp sits
0.1 to 0.2 mV above outn in the datasheet's levels). Photocurrent moves the
mean by less than 0.03 mV and leaves sigma unchanged. On commit 3bb9224,
before the anti-windup, the worst was 4.79 mV and sigma 1.33 to 1.41 mV.

With the loop closed, the output offset is the OTA's own input offset, since
the sink cancels everything ahead of the OTA. The leading terms agree. The
mirror at the bottom of the fold carries 48 % of the variance at tt, the
input pair 36 % and the fold sources 22 %, while the input devices of the
TIA and the dummy TIA add less than 0.001 mV. The three OTA terms add up to
106 %: each share is an estimate from its own 300-sample difference, so the
sum is not exact, and the devices that no copy isolates (the OTA's output
stage, tail, cascodes and bias diodes, the anti-windup's replica and mirror,
and the bias block) carry too little to show at that precision. The offset
is therefore set by the OTA's matching, and a larger mirror and larger fold
sources are the first ways to lower it.

Overload
--------

``make overload`` runs the overload row's own bench, benches/overload.sp, at
the four locked corners with bursts of 1, 2, 3 and 5 mA; the row itself
judges the 2 mA burst. The photodiode is its current with its junction
beside it, a diode from pd to the cathode node with 5 ohm in series, so that
pd cannot rise far above the cathode whatever the circuit does; the bench's
ideal source alone would drive pd as high as the current asks. The burst
rises from the dark, is held 10 us, and ends in the dark. From the bench's
run, ``python3 -m pamtia.measure overload`` gives pd's peak while lit, the
main sink's current 10 ns before the light ends (read through an ammeter in
series with it), and the time from the light's end to the output within
10 mV of its offset before the burst; the model bench measures its two
overload runs with the same function. The record below was made on 78779ab,
when the bench measured these in its own control lines; for the row's 2 mA
burst the function gives the same figures at every corner (``signoff sim
signoff/tia.toml overload --corner tt,ss_hot,ss_cold,ff_cold`` on the commit
that made the change).

.. include:: records/overload.rst

The figures here are from ``make overload`` on commit 78779ab. The signoff
command ends with exit status 1 because the 5 mA bursts take pd over the
overload row's 1.5 V at every corner; the row holds for its own 2 mA burst
(1.07 to 1.21 V).

During a burst the offset loop takes what its sink can give, 624 uA at
ss_cold to 991 uA at ff_cold, and the input clamp across each Rf carries the
rest, so pd rises only by the clamp's own drop as the burst grows: 1.21 V at
ss_hot for 2 mA, 1.89 V for 5 mA. The anti-windup holds the integrator at the
top of the sink's needed range with its inputs together, so recovery is the
loop's own falling step to the dark, the same for every burst at a corner:
7.02 us at ss_hot, 6.05 us at ss_cold, 4.89 us at tt and 3.60 us at ff_cold.
Without the anti-windup (design note "Offset loop wound up under overload,
and the first anti-windups that failed") the output took 8.89 us at ss_hot.
