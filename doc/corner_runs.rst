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
Target        Runs                                             Wall time, 2 at a time
============  ===============================================  ======================
crossings     rows of the front end and block benches at the   3 min 38 s
              four crossings
mismatch      offset at 0 and 500 uA, 300 samples, tt, ss_hot  31 min
              and ff_cold, and five runs at tt for the
              leading terms
overload      0 to 1 mA and back at ss_hot and ff_cold, and    2 min 41 s
              smaller steps at ss_hot
records       all three in turn
============  ===============================================  ======================

The wall times are the sums of the commands' times in the records of commit
3bb9224, with the default ``RECORD_JOBS``. Each generated file names the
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

The crossings above are from ``make crossings`` on commit 3bb9224. The rows
judge the noise, the supply rejection and the cathode path at 0 and 500 uA
of average photocurrent, as CI does.

Two figures miss at a crossing, each by less than 1 dB, and both stand in
signoff/pending:

- supply_rejection reads -29.83 dB at ss_cold_rclow (500 uA, -30.01 dB at
  0 uA), at 2 GHz. The low capacitor corner makes the dummy's 150 fF about
  131 fF while the testbench's photodiode stays an ideal 150 fF, so the two
  inputs turn the ripple that vdd puts on both TIAs into unequal currents at
  the top of the band. The locked ff_cold corner has the same capacitor
  corner and reads -31.0 dB. This is the split of the second-version plan's
  review (finding 31): a photodiode that does not follow the kit's MIM sets
  a floor that the circuit does not remove.
- cathode_path reads -29.28 dB at ff_hot_rchigh (500 uA, -32.16 dB at
  0 uA), at 2 GHz. There the photodiode's MIM and the dummy's follow the
  high capacitor corner together. What grows with the photocurrent is most
  likely the main sink's drain carrying 530 uA against its switched-off copy
  at ref, which match only with the sink near off; this was not isolated in
  a run. By hand, about 1.3 fF of imbalance between pd and ref at 2 GHz
  makes -30 dB through the front end's transimpedance there.

Every other row is met at every crossing. The headroom is smallest at
ss_hot_rclow (52.4 mV, the post-amplifier tails; design note "OTA cascode-gate
reference out of headroom at hot, low-resistance corners" gives the OTA fix
that this run followed), the bandwidth at ff_hot_rchigh (1411 MHz, against
1446 MHz at ss_hot) and the transimpedance at ss_cold_rclow (63.57 dBohm,
because the low resistor corner shortens Rf). The noise is highest at
ss_hot_rclow: 370.9 nA at 500 uA and 319.9 nA at 0 uA, and 365.3 nA at
ff_hot_rclow at 500 uA. The larger bias current there raises the sinks' and
the post-amplifier's share, and the main sink's noise grows with its
current. That is under the specification's 400 nA, and over the 360 nA that
we aimed at for ss_hot at 500 uA.

The bias block delivers up to 1.57 times its tt current at ss_hot_rclow,
since its beta multiplier is set by a poly resistor. The OTA block bench,
with its own load estimates, reaches 8.7 MHz with the bias block's current
at ss_cold_rclow and ss_hot_rclow, and 50 to 60 degrees of margin alone; in
place, with the offset loop closed, its phase margin row reads 79.2 to
82.4 degrees at the crossings.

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

The figures here are from ``make mismatch`` on commit 3bb9224. The worst of
300 samples is 4.79 mV (ss_hot, 500 uA) against the specification's 10 mV,
and sigma is 1.33 to 1.41 mV at the three corners. The mean of about
+0.2 mV is the offset that the front end has without mismatch (the overload
bench reads +0.13 mV at ss_hot and +0.11 mV at ff_cold before its step).
Photocurrent moves the mean by less than 0.03 mV and leaves sigma unchanged.

With the loop closed, the output offset is the OTA's own input offset, since
the sink cancels everything ahead of the OTA. The leading terms agree. The
mirror at the bottom of the fold carries 43 % of the variance at tt, the
input pair 32 % and the fold sources 24 %, while the input devices of the
TIA and the dummy TIA add less than 0.001 mV. The three OTA terms add up to
99 %, so the devices that no copy isolates (the OTA's output stage, tail,
cascodes and bias diodes, and the bias block) carry about 1 %. The offset is
therefore set by the OTA's matching, and a larger mirror and larger fold
sources are the first ways to lower it.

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

The figures here are from ``make overload`` on commit 3bb9224. At ff_cold
the loop takes the whole 1 mA. The offset is back within 10 mV 2.5 us after
the rising edge and 3.7 us after the falling edge. At ss_hot it is not. The
OTA's output stage drives the sink gate to its top (1.66 V at its peak,
against the 1.62 V supply, as the edge couples into the gate), the sink
carries less than the photocurrent, the TIA input falls to 0.35 V, and the
output offset stays near 210 mV for the whole 45 us of light. The smaller
steps place the end of the loop's range at ss_hot between 800 and 900 uA,
which is 1.6 to 1.8 times the specification's top of 500 uA. A step of
500 uA settles in 4.0 us there.

Once the light is off, the offset is back within 10 mV after 8.2 us at ss_hot
and 3.7 us at ff_cold, and every listed node ends within a few nanovolts of
its value before the step at both corners and for every step size. No node
latches, and none stays saturated after the overload. We have not widened
the range, because the main sink would need less degeneration at its 30 uA
of zero light, and its noise is already the largest after the two Rf.
