Noise had the least margin at ss_hot
====================================

Cause
-----

On commit 55d3544 the noise row read 330.5 nA at ss_hot against its limit of
400 nA, the smallest margin of any row, while the bandwidth had more than
twice its limit. Extraction adds capacitance at the TIA inputs, so we set
ourselves 300 nA at ss_hot on the extracted core, with the bandwidth at ss_hot
still above 1 GHz, THD at most -40 dBc and peaking at most 1.5 dB.

The per-device split comes from the integrated input noise that ``.noise``
lists for every device (``print all`` in the noise2 plot of a copy of
benches/noise.sp, run with ``signoff sim ... --corner ss_hot``). On 55d3544
it gave these shares of the noise power at ss_hot.

.. list-table:: Input noise by source, ss_hot, schematic, commit 55d3544
   :header-rows: 1

   * - Source
     - Share
     - nA rms
   * - Rf, TIA and dummy TIA
     - 29 %
     - 126 each
   * - Offset loop sinks: main sink, pedestal sink, its mirror diode, their
       degeneration and the bias output that feeds the diode
     - 30 %
     - 104 (main), 109 (pedestal)
   * - Post-amplifier pair, tails, Rs and R_L
     - 21 %
     - 71 per pair device
   * - Input devices M1, TIA and dummy TIA
     - 13 %
     - 82 each
   * - Tap resistors Ra and Rb, both TIAs
     - 7 %
     - 44 each

Every res_high_po resistor showed its thermal noise in that split.

Attempts
--------

Each figure is from ``signoff sim signoff/tia.toml BENCH --corner CORNER`` on
the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise, ss_hot
     - Other rows
     - Run
   * - none (reference)
     - 330.5 nA
     - bandwidth 1585 MHz at ss_hot, THD -49.0 dBc
     - commit 55d3544
   * - 1. Rf from 1.2 to 1.5 kohm. The larger Rf lowers its own 4kT/Rf and
       also refers the tap resistors and the post-amplifier to the input
       through a larger gain. The out node then swings ±150 mV at the THD
       row's 200 uA pp, at the edge of the cascode's window.
     - 302.9 nA
     - bandwidth 1364 MHz at ss_hot, THD -45.1 dBc at ss_cold
     - commit f7e42b3 with spice/dcoc.spice of 55d3544
   * - 2. Pedestal sink redesigned. It carries a fixed 30 uA, so it no
       longer copies the main sink: 10 kohm of degeneration (0.3 V, against
       0.74 V at ref at ss_cold) brings its noise near 4kT/10k, and a
       500 kohm and 2 pF filter (160 kHz) keeps the mirror diode's and the
       bias output's noise off its gate.
     - 275.3 nA
     - bandwidth 1356 MHz at ss_hot, THD -45.1 dBc, offset 3.2 mV worst of
       30 samples, headroom 83 mV at ss_hot, start-up 6.2 us
     - commit f7e42b3

The main sink cannot be treated the same way, because it must carry 30 to
530 uA from a drain that sits at VGS1. With about 0.4 V left for the device
and its degeneration at 530 uA, its transconductance at 30 uA stays near
0.5 mS whether it runs in weak or strong inversion, and it now gives the
largest share after the two Rf.

Fix
---

Rf is 1.5 kohm and the pedestal sink is the degenerated, filtered one of
attempt 2. A later fix for headroom at hot, low-resistance corners (design
note "Headroom lost at hot, low-resistance corners") lowered the pedestal's
degeneration to 7.5 kohm and the tap ratio to 0.65, which cost 7 nA. With
the core drawn, ``signoff run signoff/tia.toml`` on commit 81776f2 gives
283.6 nA at ss_hot on the extraction (282.3 nA on the schematic with wire-load
estimates), so the target of 300 nA is met after two attempts. At ss with
100 C and low-resistance poly, a corner outside CI's four, the front end
reads 317.7 nA (``make crossings`` on the same commit), under the
specification's 400 nA but over our 300 nA.
