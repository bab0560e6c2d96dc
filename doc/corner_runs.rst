Corner runs outside CI
======================

CI holds the front end to its rows with ``signoff run signoff/tia.toml`` at
the four locked corners, where the resistor and capacitor corners follow the
transistors, and with a 30-sample mismatch run at tt. Three longer runs close
the corners beyond that: the crossings of transistor and passive corners, a
300-sample mismatch run at three corners, and an overload step through the
whole front end. Each is a make target that runs ``signoff sim`` on
benches/records/corner_runs.toml and writes its tables into doc/records/,
which are included below.

The configuration includes signoff/tia.toml, so every bench, cell and row is
the one that CI runs, and adds the two crossing corners, a signed-offset bench
with a printed-only row, and the overload bench. It lives outside signoff/
because CI runs every configuration there. It is meant for ``signoff sim``
only, since ``signoff run`` on it would run every row at six corners.

============  ===============================================  ======================
Target        Runs                                             Wall time
============  ===============================================  ======================
crossings     rows of the front end and block benches at the   29 s
              two crossings
mismatch      offset at 0 and 500 uA, 300 samples, tt, ss_hot  18 min
              and ff_cold, and four copies at tt for the
              leading terms
overload      0 to 1 mA and back at ss_hot and ff_cold, and     30 s
              smaller steps at ss_hot
records       all three in turn
============  ===============================================  ======================

Each generated file names the commit and the commands that made it, with
their exit status and wall time. A run that fails or prints something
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

The figures in the rest of this note are from ``make records
RECORD_JOBS=4`` on commit 81776f2. The uncommitted changes of that run were
in README.md, signoff/pending and doc/ only, so every circuit, bench and
configuration was the commit's.

Every row is met at every crossing. The headroom is smallest at ss_hot_rclow
(52.1 mV, the post-amplifier tails), the bandwidth at ff_hot_rchigh
(1343 MHz, against 1373 MHz at ss_hot) and the transimpedance at
ss_cold_rclow (63.57 dBohm, because the low resistor corner shortens Rf).
The noise is highest at ss_hot_rclow (317.7 nA), where the larger bias
current raises the sinks' and the post-amplifier's share; that is under the
specification's 400 nA, but over the 300 nA that we aimed at for ss_hot.

The bias block delivers up to 1.57 times its tt current at ss_hot_rclow,
since its beta multiplier is set by a poly resistor. With that current the
OTA reaches 9.94 MHz at ss_cold_rclow and 9.74 MHz at ss_hot_rclow, inside
its window of 5 to 10 MHz but close to the top, and its phase margin holds
above 74 degrees at every crossing.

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
ota_load    spice/ota.spice  XM3 and XM4, the OTA's mirror load
==========  ===============  ========================================

The copies and their reference run use ``--schematic``, so the terms stay
comparable once tia_core is simulated from its extraction. The term of a
variant is the sigma of the per-sample difference between the reference and
the copy, and its share is that term's variance over the reference's.

.. include:: records/mismatch.rst

The worst of 300 samples is 4.61 mV (ss_hot, 0 uA) against the
specification's 10 mV, and sigma is 1.21 to 1.36 mV at the three corners.
The mean of about -0.9 mV is the offset that the front end has without
mismatch (the overload bench reads -0.89 mV at ss_hot and -1.09 mV at
ff_cold before its step), so the worst samples lie on the negative side.
Photocurrent moves the mean a little and leaves sigma unchanged.

With the loop closed, the output offset is the OTA's own input offset, since
the sink cancels everything ahead of the OTA. The leading terms agree. The
OTA's mirror load carries 59 % of the variance at tt and its input pair 34 %,
while the input devices of the TIA and the dummy TIA add 0.001 mV. The
remaining 7 % lies in devices that no copy isolates (the OTA's second stage,
tail and bias diode, and the bias block). The offset is therefore set by the
OTA's matching, and a larger mirror load is the first way to lower it.

Overload
--------

benches/records/overload.sp steps the average photocurrent from 0 to 1 mA
with edges of 200 ps, holds it for 45 us, and steps it back for another
45 us. It drives rx_frontend through the 150 fF photodiode model with 100 fF
on each output, like the row benches. The offset loop has settled when the
output offset is back within 10 mV of its value before the step. For the
operating point the bench gives the largest shift of any node outside
tia_core (the photodiode node, the dummy input, the coil nodes, the bias
outputs, the integrator and the OTA's internal nodes, and both outputs)
between the moment before the step and the end of the run. Nodes inside
tia_core are left out because the drawn core's extraction need not keep their
names.

.. include:: records/overload.rst

At ff_cold the loop takes the whole 1 mA. The offset is back within 10 mV
2.5 us after the rising edge and 3.7 us after the falling edge. At ss_hot it
is not. The OTA drives the sink gate to 1.59 V of the 1.62 V supply, the sink
carries less than the photocurrent, the TIA input falls to 0.35 V, and the
output offset stays near 250 mV for the whole 45 us of light. The smaller
steps place the end of the loop's range at ss_hot between 800 and 900 uA,
which is 1.6 to 1.8 times the specification's top of 500 uA. A step of
500 uA settles in 4.0 us there.

Once the light is off, the offset is back within 10 mV after 8.2 us at ss_hot
and 3.7 us at ff_cold, and every listed node ends within a few nanovolts of
its value before the step at both corners and for every step size. No node
latches, and none stays saturated after the overload. We have not widened
the range, because the main sink would need less degeneration at its 30 uA
of zero light, and its noise is already the largest after the two Rf.
