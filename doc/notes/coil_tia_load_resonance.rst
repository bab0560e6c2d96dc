Coils on the TIA loads lifted the response 1.8 dB at ff_cold
============================================================

With the first-cut coil (3 nH, 1.875 turns, 502 um across) at all four loads,
the response at ff_cold fell 1 dB below its 10 MHz value at 1.66 GHz, sagged
to -2.45 dB at 2.76 GHz, then climbed 1.84 dB to -0.60 dB at 3.64 GHz before it
fell for good. The -3 dB point reported for ff_cold (3872 MHz) was the far side
of that climb. At tt the climb was 0.17 dB, at 3.47 GHz. These figures are the rise row
(``ac.rise_db``) and the bandwidth row of
``signoff sim signoff/tia.toml ac --corner tt,ss_hot,ss_cold,ff_cold`` on a copy
of commit 6a410fa, whose netlists are those of f7e42b3.

Cause
-----

The coils on the TIA loads (nodes lm and lr, above Ra). Each coil resonates
with its own 475 fF of Cox and 61 fF of Cs at 3.95 GHz. Near that frequency the
impedance at lm grows far above Ra + Rb, so the TIA's gain climbs again while
the TIA loop and the post-amplifier are already rolling off. We placed the
coils one pair at a time on copies of commit d29cfc8 (same command):

.. list-table:: Rise at ff_cold, worst of 0 and 500 uA
   :header-rows: 1

   * - Coils
     - Rise
     - ss_hot bandwidth
   * - none
     - 0 dB
     - 1293 MHz
   * - 3 nH at the TIA loads only
     - 0.74 dB
     - 1300 MHz
   * - 3 nH at the post-amplifier loads only
     - 0 dB
     - 1346 MHz
   * - 5 nH (3.875 turns, 352 um) at the TIA loads only
     - 2.23 dB
     - 1313 MHz

The TIA coils buy almost nothing in return. Their zero, (Ra + Rb)/(2 pi L), is
at 27 GHz for 3 nH, and the pole that sets the TIA's bandwidth is its input,
inside the loop (doc/notes/coil_sizing_in_place.rst).

Fix
---

The post-amplifier loads carry the 5 nH coil, and the TIA loads a second
generated cell, coil_tia, of 1 nH (1.75 turns, 338 um across, 48 um wide,
Q 8.52 at 1 GHz) whose self-resonance of 6.8 GHz lies far above the response.
It keeps the TIA's shunt-peaked load while leaving the response as it was
without a TIA coil. On commit 67a4069 (``signoff sim signoff/tia.toml ac
--corner tt,ss_hot,ss_cold,ff_cold``) the rise is 0 dB at every corner and at
both photocurrents, the peaking at most 0.14 dB (ff_cold), and the ss_hot
bandwidth 1405 MHz against 1402 MHz with the TIA loads tied to vdd. The new
row ``rise`` holds the climb to at most 1 dB, so that a resonance past the
band edge can no longer pass as bandwidth.
