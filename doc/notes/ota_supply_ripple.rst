The integrator's output followed vdd onto the main sink's gate
=============================================================

The dcoc block bench (benches/blocks/dcoc_supply.sp) drives vdd with 1 V AC,
holds the sink drains and the post-amplifier outputs' difference quiet, and
sets the main sink's current to 30 or 530 uA through a loop that acts at the
operating point alone. It prints the gate's worst ripple from 10 kHz to
300 MHz as ``gate_db``. The budget is -40 dB at every corner. With the first
version's OTA, whose output stage is a PMOS common-source stage with its
Miller capacitor, the gate read -12.1 to -12.8 dB near 3 to 6 MHz at every
corner, and the OTA's output -0.4 to -0.6 dB. These figures come from
``signoff sim signoff/tia.toml blk_dcoc_supply --corner
tt,ss_hot,ss_cold,ff_cold --at isink=30u,530u`` on commit 9875cb6, which puts
that OTA back into the offset loop of this version.

Cause
-----

Above the OTA's dominant pole the Miller capacitor ties the PMOS driver's gate
to its drain, so the output follows the driver's source, vdd. The 2.6 MHz
gate filter passes it, and the main sink turns it into current at pd with
nothing to match it at ref.

Attempts
--------

All from the same command, each on its own commit.

.. list-table:: Worst gate ripple against vdd
   :header-rows: 1

   * - Commit
     - OTA
     - Worst, corner and current
   * - 9875cb6
     - first version: PMOS common-source output stage
     - -12.1 dB, ss_hot, 530 uA
   * - b5e6de0
     - folded-cascode first stage, NMOS driver (w=20 l=4, 50 uA) with a PMOS
       current-source load (l=2) on the bias diode's gate
     - -30.3 dB, ss_hot, 530 uA
   * - 21bacd4
     - the load's gate filtered to vdd (500 kohm, 2 pF)
     - -34.8 dB, ss_hot, 530 uA
   * - adb424a
     - driver at w=20 l=1 and 25 uA, load at l=4, diode and fold sources at
       l=4 with a lower VDSAT
     - -38.3 dB, ss_hot, at 10 kHz
   * - a86c3b6
     - fold mirror at w=8 l=2, cascode-gate diode at w=3
     - -46.3 dB, ss_hot, 530 uA

The NMOS driver stops the first path, but two more remained. The bias
current that the OTA receives moves about 10 %/V with vdd (design note "Bias
currents moved 6 % with supply"), and the PMOS load copies it five times
into the output, where above the dominant pole it sees only 1/gm6. A filter
from the bias diode to the load's gate, with its capacitor to vdd, holds the
load's VSG above 160 kHz. What is left in band is the load's own gds against
gm6, so the driver runs near weak inversion (gm/ID near 18) and the load is
4 um long. At ss_hot the mirror at the bottom of the fold, 4 um long, sat at
0.83 V and left the cascode on the diode side 19 mV above its VDSAT, which
cost the first stage its rejection at low frequency. A wider, shorter mirror
of the same area moved it down.

Fix
---

spice/ota.spice: a folded-cascode first stage with the NMOS pair at the
post-amplifier's common mode, an NMOS Miller output stage whose PMOS load has
its gate filtered to vdd, and the gate filter of dcoc returned to vss as
before. On commit a86c3b6 the gate reads -46.3 to -50.8 dB at every corner and
both currents, the OTA's phase margin in place 80.0 to 81.8 degrees and the
loop's 81.5 to 87.3 degrees (ota and loop rows, ``signoff sim
signoff/tia.toml ota --corner tt,ss_hot,ss_cold,ff_cold`` and the same for
loop).
