Core alone peaked 2.2 dB at ff_cold
===================================

Failure
-------

With the TIA coils of the core bench changed to coil_tia, as in the front
end, ``signoff sim signoff/core.toml core_ac --corner ff_cold`` gave 2.24 dB
of peaking for the extracted core, while the same core in the whole front end
peaks 0.14 dB at ff_cold (ac bench). The core's own row holds bandwidth only,
so nothing failed, but the gap showed that something outside the core damps
the post-amplifier.

Cause
-----

Scratch copies of benches/core_ac.sp at ff_cold each changed one difference
between the core bench and the front end:

.. list-table:: core_ac at ff_cold, extracted core
   :header-rows: 1

   * - Change to the core bench
     - Peaking
     - Bandwidth
   * - none
     - 2.24 dB
     - 3225 MHz
   * - bias currents of the bias block at ff_cold (119 uA into ipa, 24 uA into
       ibc, read from the headroom bench's operating point)
     - 2.48 dB
     - 3248 MHz
   * - 30 fF more at in and 10 fF more at ref (sink drains and wiring)
     - 1.87 dB
     - 3196 MHz
   * - 120 fF on each output (the 20 fF wire-load estimate of rx_open added)
     - 1.48 dB
     - 3167 MHz
   * - all three
     - 1.38 dB
     - 3163 MHz
   * - all three, with 166 fF on each output
     - 0 dB
     - 3040 MHz

The remaining 46 fF on each output is the offset loop's input resistor (280
kohm of res_high_po, 1 um by 861 um). The kit's model puts half of the poly's
substrate capacitance at each end of the resistor, so the post-amplifier
output carries about 46 fF of it. The 5 nH post-amplifier coil therefore
relies on about 166 fF of output load to stay flat at ff_cold.

Fix
---

None in the circuit, because the front end as built meets the peaking row
with margin (0.14 dB at ff_cold). The dependence is recorded here so that a
change to the offset loop's input resistors, or a lighter next stage than
the specification's 100 fF, is checked against peaking at ff_cold. Runs on
commit 8c81b32 with benches/core_ac.sp using coil_tia.

On commit 81776f2, after the tap ratio became 0.65, ``signoff run
signoff/core.toml`` gives 2.27 dB for the core alone at ff_cold, and the
front end's ac bench 0 dB.
