Design review of the front-end plan
===================================

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below names the case that
failed, the fix that went into the design, and the run or test that covers it.
The later tables hold the cases of later readings, each with the runs that
cover it. In the first two tables the figures in the "Covered by" column come from ``signoff run signoff/tia.toml`` on commit
aa077da, on the schematic, unless a block bench run by hand is named.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An undegenerated post-amplifier pair at ss_cold (tap at 1.0 V, VGS
       0.70 V, gm/ID 18) gives HD3 of -28 to -30 dBc for ±85 mV, and sizing
       the pair for distortion leaves the tail below its VDSAT.
     - serious
     - Split tail with Rs between the sources, pair near 20 uA/um, R_L near
       330 ohm for a gain near 2.4.
     - thd row at every corner (worst -49.0 dBc, ss_cold). Block bench
       blk_postamp_hd3 at ss_cold, run by hand: HD3 of -71.5, -59.4, -49.9
       and -43.5 dBc at 25, 50, 85 and 120 mV.
   * - 2
     - With pfet_01v8 mirror loads (VSG 1.13 to 1.19 V at ss 0 C) the OTA's
       NMOS pair has no VDS at a 1.3 to 1.48 V input common mode.
     - serious
     - OTA loads and every headroom-critical PMOS are pfet_01v8_lvt.
     - offset and ota rows at every corner. Own row headroom (bench
       headroom): every conducting MOSFET keeps at least 146 mV above VDSAT at
       ss_cold and 77 mV at ss_hot.
   * - 3
     - An OTA stability bench in unity feedback biases the OTA at 0.6 to
       1.0 V, an operating point that never occurs.
     - serious
     - The OTA loop is opened in place at the rx_open pair (ota, int) with
       the offset loop closed, at 0 and 500 uA.
     - ota_phase_margin row at every corner, both photocurrents (90.9 to
       93.9 degrees).
   * - 4
     - The TIA loop has 42 to 45 degrees of margin at ff_cold and peaks
       3.5 to 4.4 dB near 3.8 GHz.
     - serious
     - Cf of about 20 fF across Rf.
     - tia_phase_margin and peaking rows at every corner (75.2 degrees and
       1.13 dB at ff_cold, 72.7 degrees at ss_cold).
   * - 5
     - The dummy TIA's loop was closed inside tia_core, so no bench could
       open it, and it is the weaker loop.
     - serious
     - tia_core and rx_open carry fbr; tia_loop opens both loops.
     - tia_phase_margin row, two values a run (the dummy's is 72.97 degrees
       at ss_cold against 72.70 for the main TIA).
   * - 6
     - Coils sized without their own port capacitance peak 5.6 dB at
       ff_cold and cut the TIA margin to 47 degrees.
     - serious
     - Coils of 2 to 4 nH generated with their substrate capacitance and
       sized in place at ff_cold and ss_hot.
     - peaking and bandwidth rows at every corner, coil_q row; the sizing
       runs of 2 to 4 nH are in the design note "Coils of 3 nH earned 5 % of
       bandwidth at ss_hot".
   * - 7
     - The tap resistors Ra||Rb sit outside the loop and add 75 nA rms,
       against 25 nA budgeted for several smaller sources.
     - minor
     - Own line in the noise budget.
     - noise row (331 nA at ss_hot); pamtia/budget.py.
   * - 8
     - A sink of 0.15 mS at 20 uA needs over 3 kohm of degeneration, which
       the drain's headroom cannot take.
     - minor
     - 450 ohm of degeneration and the true gm range (0.45 to 1.6 mS).
     - noise and loop_phase_margin rows at 0 and 500 uA.
   * - 9
     - Tap-divider mismatch gives an input offset current sigma near 6 uA,
       which a 20 uA pedestal does not cover at 4 sigma.
     - minor
     - 30 uA pedestal, Ra and Rb in 10 um stripes.
     - offset row, 30 samples at 0 and 500 uA (worst 4.0 mV).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1 us supply ramp can start the beta multiplier through 50 fF of
       coupling alone, so a start-up bench with a ramp passes even when the
       start-up circuit is dead, while a real 1 ms ramp leaves the receiver
       at zero bias.
     - serious
     - The startup bench holds a second copy of the front end with the
       supply already up and the multiplier's gates forced to the
       zero-current state for the operating point, then released. Each
       copy's settling time is judged, and a copy counts as settled only
       with more than 2 mA of supply current.
     - startup row at every corner (ramp 2.5 to 6.0 us, release from zero
       current 4.3 to 6.2 us; the held copy draws 1.2 mA at release and
       4.7 mA once running at ss_cold). Planted fault dead_startup, the
       start-up device wired source to drain, fails the row at every corner;
       in it neither copy starts, so the ramp alone does not start this
       multiplier either.
   * - 2
     - A model bench that fits two poles and a zero to the front end's AC
       response and then compares the model's bandwidth with that same
       response reports near zero error whatever the blocks do, so missed
       interstage loading would pass the 10 % row.
     - serious
     - The model bench (pamtia/model.py, decks in benches/model) takes its
       parameters from separate TIA, post-amplifier, coil and offset-loop
       runs on the extracted core at the same corner. The TIA run carries
       the post-amplifier's own inputs and the sinks' drain capacitance, the
       post-amplifier run is driven through the TIA's output resistance and
       carries 100 fF, the wiring estimate and the loop's input admittance.
       The whole front end's AC response is used only for the comparison.
       The first block runs missed two of the loop's loads and predicted
       16 % too much bandwidth at ss_hot, which this rule caught (design
       note "Model's block runs missed the offset loop's loads").
     - model_bandwidth row at every corner: bandwidth error 1.3 % (tt),
       0.2 % (ss_hot), 0.6 % (ss_cold) and 0.6 % (ff_cold) in ``signoff run
       signoff/tia.toml`` on commit 41039b8 (3.1, 0.1, 0.6 and 1.9 % for the
       first model on commit ddeb776). The planted fault small_postamp_coils
       (the post-amplifier's load coils instanced as the TIA's 1 nH coil at
       the top level, which the block runs do not see) moves the error to
       19.5 % at tt and 37.2 % at ff_cold in the same run's faults check,
       and fails the row.

Third reading
-------------

This reading worked from the first cut's netlists, from runs of its ac bench
at the four corners on the schematic (``signoff sim signoff/tia.toml ac
--corner tt,ss_hot,ss_cold,ff_cold``, iavg 0), from the kit's Magic
generators and from the first cut's notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_cold the response falls below -1 dB at 2.19 GHz, then rises
       2.41 dB to +1.13 dB at 3.64 GHz, the coils' self-resonance (3.95 GHz
       alone). The peaking row reads that spike and the 3994 MHz bandwidth
       is its far side. At tt the rise is 0.30 dB at 3.47 GHz.
     - serious
     - The TIA loads, whose coils caused the resonance, carry a 1 nH coil
       (coil_tia) with its self-resonance at 6.8 GHz. An own row, rise,
       holds the largest climb of the response past its first 1 dB fall to
       at most 1 dB at every corner and both photocurrents, measured by
       pamtia.measure with known-answer tests.
     - rise row at every corner, 0 dB everywhere on the schematic (commit
       67a4069); the design note "Coils on the TIA loads lifted the response
       1.8 dB at ff_cold".
   * - 2
     - The 3 nH coil lifts the ss_hot bandwidth from 1498 MHz (coil shorted)
       to 1590 MHz, 6 %, and tt's by 15 %, while the four coils of 502 um
       take about 1 mm².
     - serious
     - Runs on the schematic (ac bench on copies of commit d29cfc8) showed
       the TIA input pole, inside the TIA loop, setting the ss_hot bandwidth
       (TIA alone 1531 MHz, post-amplifier alone 2090 MHz with its coils
       shorted). The post-amplifier coils were resized to 5 nH, 352 um across
       (Q 8.57, self-resonance 3.15 GHz), and the TIA coils to 1 nH, 338 um,
       as the generator prints them on commit 67a4069. The four coils take
       0.48 mm² instead of 1.01 mm².
     - The redone short-against-coil table in the design note "Coils of 3 nH
       earned 5 % of bandwidth at ss_hot"; bandwidth, peaking and coil_q
       rows; the README states the area.
   * - 3
     - Noise reads 330.5 nA at ss_hot against 400 nA before extraction adds
       input capacitance, the least margin of any row, while the bandwidth
       has 111 % margin there.
     - serious
     - Rf raised from 1.2 to 1.5 kohm, and the pedestal sink degenerated by
       10 kohm with a 160 kHz filter on its gate. Schematic noise at ss_hot
       fell to 302.9 and then 275.3 nA (design note "Noise had the least
       margin at ss_hot").
     - noise row on the extracted core, 283.6 nA at ss_hot (``signoff run
       signoff/tia.toml`` on commit 81776f2, after the headroom fix of the
       fourth reading); bandwidth 1373 MHz at ss_hot, THD -46.9 dBc and
       peaking 0 dB on the same run.
   * - 4
     - The kit's generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85
       and 5.73 um, while the core's resistors were 10, 8, 2 and 1 um wide.
     - serious
     - Every core resistor uses a generator width and the generator's own
       cell name (sky130_fd_pr__res_high_po_5p73 and so on), in parallel
       stripes for Ra, Rb and Rs and in series for the replica's 15 kohm,
       with the values kept within 0.5 %.
     - lvs of signoff/core.toml, 30 devices and 14 ports matched
       (SIGNOFF PASS on commit 81776f2).
   * - 5
     - The error budget still held the plan's values and stood apart from
       the benches: noise 238 against 306 nA at tt, ss_hot bandwidth 1.14
       against 1.59 GHz, THD -35.9 against -49.0 dBc.
     - minor
     - pamtia/budget.py prints each line beside the bench or block figure
       that measures it, from a committed record (``make budget-record``),
       and each line more than 20 % or 3 dB off was mended at its cause
       (design note "The error budget stood apart from the benches"). The
       stage bandwidths come from the model's block benches.
     - ``make budget`` on the record of commit a8bdf08 (extracted core): no
       line more than 20 % or 3 dB from its bench at tt or ss_hot; total
       noise 250 against 256.3 nA (tt) and 266 against 283.6 nA (ss_hot),
       THD -50.8 against -52.0 and -50.0 against -48.1 dBc.

Fourth reading
--------------

The changes of the third reading (Rf, the pedestal sink, the coils, the
resistor widths and the drawn core) were read against the specification and
the plan by a reviewer who had no part in them, with hand calculation and
runs of the benches at added corners on commit d1b66c3. No row of the
specification failed. The fixes are in the design note "Headroom lost at
hot, low-resistance corners".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With low-resistance poly at 100 C the bias currents rise about 1.5
       times. The new pedestal diode (10 kohm) then stands at 1.2 V and
       leaves the bias output MO4 6.7 mV above VDSAT at ss and 1.62 V, and
       the pedestal sink 30.5 to 36.2 mV at ff, against the headroom row's
       50 mV.
     - minor
     - Bias PMOS twice as wide (VDSAT 0.28 V there), pedestal degeneration
       7.5 kohm. A wider pedestal device was tried and rejected because it
       doubled the pedestal's noise.
     - headroom row at ss_hot_rclow and ff_hot_rclow, now crossings of
       ``make crossings``
   * - 2
     - At the same ss corner the post-amplifier tails (1.42 mA each) keep
       19.5 mV and the bias output MO1 45.4 mV. This predates the third
       reading's changes.
     - minor
     - Tap ratio 0.65 (Rb 175, Ra 325 ohm), which lifts the pair's sources
       by about 46 mV, and the wider bias PMOS.
     - headroom row at ss_hot_rclow (52.1 mV on commit d403eff)

Fifth reading
-------------

The behavioural model and its bench were read by a reviewer who had no part in
them, with runs of the model bench, the row benches and scratch decks at the
four corners on commit 3b46e22. The product of the measured blocks was within
0.5 % of the whole front end at every corner, no parameter came from the
whole front end, and noise, the loop's margin at zero light and RLM agreed
with the transistors. The faults below were found, and the first five are in
the design note "Model passed with faults that its bench did not see".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The coil fit stopped at 2 GHz with a lossless capacitance, so the
       fitted coil rang at 3.17 GHz with twice the real impedance, and the
       model peaked 0.77 dB at ff_cold against 0 dB on transistors.
     - serious
     - Coil fitted to 6 GHz with a shunt loss, carried by the model, and the
       pair's output resistance in the post-amplifier's form.
     - tests/test_model_runs.py (coil through its resonance); model_peaking
       row, 0.10 dB at ff_cold at worst.
   * - 2
     - No run exercised the offset loop: a model with the sink's sign
       reversed passed the bench and latched after a photocurrent step.
     - serious
     - Signed sink and integrator from the loop's block run; a 40 us step of
       0 to 500 uA that must settle within 10 mV or the bench stops.
     - tests/test_model_runs.py (reversed loop); model bench at every corner.
   * - 3
     - Only the bandwidth was gated, so a model with half its gain passed.
     - serious
     - Own rows model_gain and model_peaking (each 0.5 dB) against the
       transistors.
     - tests/test_model_runs.py (halved gain); both rows at every corner.
   * - 4
     - The model's outputs were stiff, so its bandwidth ignored the load:
       2045 MHz with 200 fF at tt, where the transistors give 1648 MHz.
     - serious
     - The outputs are the post-amplifier's load nodes, with the bench's
       100 fF taken out of the fitted capacitance.
     - tests/test_model_runs.py (bandwidth against the output load).
   * - 5
     - THD 4.6 to 5.8 dB worse than the transistors', HD2 missing, because
       the compression was fitted over the whole static sweep.
     - serious
     - Static fits within twice the signal's amplitude with an even-order
       term; the post-amplifier run drives the main tap alone, as the TIA
       does.
     - model_thd_dbc beside the thd row: 1.5 to 2.3 dB worse at tt, ss_hot
       and ss_cold, 1.7 dB better at ff_cold (commit 41039b8).
   * - 6
     - The long linearity sweep and long eye did not exist yet.
     - serious
     - ``make model-records``, its results in doc/records.
     - "Long records on the behavioural model".
   * - 7
     - The offset loop is linearised at zero light and the model's sink has
       no range limit.
     - minor
     - Stated in the README and the datasheet as the model's limits.
     - none; the loop and overload records on transistors stand.
   * - 8
     - Fit errors were printed but never gated, and a fault copy with the
       integrator's inputs swapped ran on with a fit at its bounds.
     - minor
     - Every fit is held within 25 % of its block (5 % for a static curve),
       the integrator's band ends at 1 MHz.
     - model bench at every corner.
   * - 9
     - The planted fault small_postamp_coils moves the error past 10 % at tt
       and ff_cold only.
     - minor
     - Stated with the fault. A fault is caught when its row fails at any
       corner.
     - faults check of ``signoff run signoff/tia.toml``.
   * - 10
     - The en·ω·C noise term does not scale with another photodiode: 3 %
       low with 300 fF.
     - minor
     - Stated as a limit of the model.
     - none.
   * - 11
     - README and datasheet still said the model was not built.
     - minor
     - Both rewritten from the model bench's runs.
     - this change.


Sixth reading: the first version as built
-----------------------------------------

The review of the first version as built ("Design review of the front-end
plan", section "Review of the first version as built") measured the signed-off
first version, core extracted, on commit e487717, with copies of the ac bench
that drive vdd or the photodiode's cathode with 1 V AC. The failing cases
quote its numbers. Findings 17 to 20 (the core's ground current, coil pins
through single vias, feedback closed outside the core, unequal wiring at in
and ref) are taken up when the whole block is drawn, and findings 21 to 25
(the model off its fitting point and the README's schematic column) in the
eighth reading. The readings below hold the rest. Figures marked
run A come from ``signoff run signoff/tia.toml`` on commit 3bb9224 (SIGNOFF
PASS), and those marked run B from ``signoff run signoff/core.toml`` on the
same commit (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The OTA's output stage was a PMOS common-source stage with its Miller
       capacitor, so above its dominant pole its output followed vdd
       (0.48 V/V at 3 MHz at ss_hot), and the gate filter passed it to the
       main sink with nothing to match it at ref: -4.5 dB from vdd to the
       differential output at 3 MHz at ss_hot and 500 uA.
     - serious
     - A folded-cascode OTA (NMOS pair, PMOS fold sources and cascodes, NMOS
       mirror) with an NMOS output driver and a PMOS load whose gate is
       filtered to vdd; the gate filter returns to vss (design note "The
       integrator's output followed vdd onto the main sink's gate").
     - Own row supply_rejection, 10 kHz to 2 GHz at every corner, 0 and
       500 uA: -31.0 dB at worst (ff_cold, 500 uA), -35.1 to -39.8 dB at
       the other corners (run A). Block bench blk_dcoc_supply: the main
       sink's gate 46.2 to 50.7 dB below vdd from 10 kHz to 300 MHz at 30
       and 530 uA of sink current at the four corners (``signoff sim
       signoff/tia.toml blk_dcoc_supply --corner tt,ss_hot,ss_cold,ff_cold
       --at isink=30u,530u`` on commit 3bb9224). ota_phase_margin 80.1 and
       loop_phase_margin 81.5 degrees at worst, start-up 9.8 us, offset
       4.7 mV (run A).
   * - 16
     - The dummy's 150 fF returned to vss while the photodiode returns to
       its cathode, so ripple on the cathode entered pd through 150 fF
       alone: +8.7 dB at 2 GHz at ff_cold with the cathode on vdd.
     - serious
     - Port pdr on tia_core, rx_open and rx_frontend, the dummy's MIM
       returned to it and drawn to a labelled pin; the pin table says that
       the integrator ties pdr to the cathode node; every bench does so.
       pd and ref were then loaded alike: switched-off copies of each sink
       on the other input, equal wire estimates, and in and ref tapped and
       routed alike in the core (design notes "Supply rejection fell to
       -23 dB at 2 GHz with unlike input loads" and "Cathode path: in and
       ref loaded unlike in the drawn core").
     - Own row cathode_path (photodiode as a MIM that follows the capacitor
       corner), -30.8 dB at worst (ss_cold, 0 uA, run A). Planted fault
       dummy_load_to_vss, the MIM returned to vss in the layout script,
       reads +7.2 to +8.6 dB and fails the row (run A's faults check). LVS
       with the pdr pin, 15 ports (run B). The cathode_ripple bench: a
       photodiode 15 % above or below the MIM moves a PAM4 level by 1 %
       with 2.9 mV of cathode ripple at worst (ff_cold, 500 uA; ``signoff
       sim signoff/tia.toml cathode_ripple --corner
       tt,ss_hot,ss_cold,ff_cold --at iavg=0,500u`` on commit 3bb9224).
   * - 26
     - dcoc, ota and bias had no wire loads inside, nor the coil nodes lm,
       lr, lp and ln.
     - moderate
     - Estimates with their reasons beside them in spice/dcoc.spice,
       spice/ota.spice and spice/bias.spice, and 20 fF on each coil node in
       rx_open (about 150 um of 4 um met4 and met5 to each coil). The model
       bench's block decks carry the same loads at ref and on the coil
       nodes (design note "Model bandwidth missed by 12.6 % at tt after the
       coil-node wire loads").
     - Every row of run A simulates them. The model_bandwidth row, 2.2 % at
       worst (tt, run A).
   * - 27
     - The noise row held at zero light only; at ss_hot and 500 uA the
       noise was 327.8 against 283.6 nA.
     - moderate
     - The locked noise row holds at 0 and 500 uA.
     - noise row, 331.4 nA at worst (ss_hot, 500 uA, run A), against the
       aim of 360 nA. At the crossings the noise at 500 uA reaches
       370.9 nA (ss_hot_rclow), under the 400 nA limit and over that aim
       (``make crossings`` on commit 3bb9224, "Corner runs outside CI").
   * - 28
     - No way in for an integrator: no quick start, the kit's library that
       works not named, no instance example.
     - moderate
     - The README's quick start, pin table and instance deck
       (benches/instance.sp), which names libs.tech/combined. Committed
       model cards with their generator are in the eighth reading.
     - tests/test_instance_deck.py runs the deck alone in a copy, as a user
       runs it, and checks its common mode and transimpedance.

Seventh reading: the second-version plan
----------------------------------------

The review of the plan for supply rejection (same document, section "Review
of the second-version plan") came before it was built, and its findings
shaped the fixes of the sixth reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Sinks at pd and ref driven in opposite directions lose the loop's
       range at ss_hot near 200 uA, or cost about 70 nA of noise with a
       265 uA pedestal on each.
     - serious
     - One driven sink at pd, the fixed, filtered 30 uA pedestal at ref.
     - loop_phase_margin row, 81.5 degrees at worst (run A). The overload
       record keeps the loop's range at ss_hot between 800 and 900 uA
       (``make overload`` on commit 3bb9224, "Corner runs outside CI").
   * - 30
     - A common drive of both sinks cancels gate ripple only as far as the
       sinks' transconductances match: 2.9 dB at 500 uA, against the 25 dB
       needed.
     - serious
     - The ripple is stopped at its source: a vss-referenced output driver,
       and the main sink's gate within -40 dB of vdd from 10 kHz to
       300 MHz.
     - blk_dcoc_supply, 46.2 to 50.7 dB down at 30 and 530 uA at the four
       corners (commit 3bb9224, as in reading 15).
   * - 31
     - The kit's MIM is 171 fF (high) or 131 fF (low) against an ideal
       150 fF photodiode, so a cathode path of -30 dB cannot be met at the
       capacitor corners.
     - serious
     - A split: the supply_rejection row with the cathode on a quiet node;
       the cathode_path row with the photodiode as a MIM of 150 fF at tt,
       so both follow the capacitor corner; and a figure with a fixed
       photodiode 15 % above and below the MIM, stated as the cathode
       node's allowed ripple.
     - supply_rejection and cathode_path rows (run A); the cathode_ripple
       figure, 2.9 to 4.7 mV over the corners (commit 3bb9224, as in
       reading 16), in the datasheet.
   * - 32
     - Two driven sinks break the locked loop phase-margin bench, whose
       probe at (sink, pd) would read T_main/(1 + T_ref).
     - serious
     - Moot with one driven sink; the bench is unchanged.
     - loop_phase_margin row (run A).
   * - 33
     - The offset loop's area was undercounted, and its capacitors and
       resistors were not at sizes that the generators draw.
     - moderate
     - Every capacitor of dcoc, ota and bias in MIM units of at most 30 by
       30 um, every resistor at a generator width, R_int as four 0.69 um
       stripes of 147.5 um a side, no res_xhigh_po. Summed from the
       netlists, the MIM plates take 9,604 um² (dcoc 6,948, ota 2,656) and
       the resistor bodies 1,685 um², before spacing and wiring; the drawn
       area is known once the blocks are drawn.
     - tests/test_drawable_sizes.py reads the three netlists, with a case
       of undrawable devices in tests/cases.

Eighth reading: the model off its fitting point
-----------------------------------------------

The same review of the first version as built compared the first model with
the transistors on stimuli that it was not fitted on (findings 21 to 24),
found that the README's schematic column could not be repeated (finding 25),
and asked for committed model cards (the rest of finding 28). Figures marked
run A come from ``signoff run signoff/tia.toml`` on commit 49ad329 (SIGNOFF
PASS, five planted faults caught), and run D from ``make model-records`` on
the same commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The model's offset loop settled 2.4 to 2.7 times too slowly after a
       0 to 500 uA step (7.64 against 2.82 us at tt), and at 1 mA at
       ss_hot it settled where the transistors' loop runs out.
     - serious
     - The sink's current against its gate voltage from the offset loop's
       DC sweep past its ceiling (a square law under its source
       resistance, clipped as the device leaves saturation), so its
       transconductance follows the current, and the integrator held
       between the OTA's rails (design note "The planted sink fault stopped
       the model bench instead of failing its row").
     - Own row model_step, 1.5 % at worst (ss_hot, 3.91 against 3.97 us,
       run A). Planted fault sink_at_pedestal, the first model's sink,
       162 to 1336 % off, fails the row (run A's faults check).
   * - 22
     - The model's distortion did not rise with frequency: at 600 MHz and
       ss_hot, -47.4 against -34.7 dBc.
     - serious
     - The TIA's bend, whose distortion rises by (1 + s/ω_hd) / (1 +
       s/ω_hd_top), fitted from the output's HD2 of block runs at 30, 100,
       300 and 600 MHz with the post-amplifier's even term beside it (design
       note "Model distortion fitted at the TIA's taps missed the output at
       600 MHz").
     - Own row model_thd_600, 0.89 dB at worst (tt, run A); at ss_hot
       -34.1 against -34.2 dBc.
   * - 23
     - The model's compression was extrapolated past its fit: at 1 mA pp
       around 500 uA and ss_hot, THD -23.1 against -15.7 dBc.
     - serious
     - Static curves fitted over the whole sweep, a tanh bend with an even
       term and a clip on each side, the post-amplifier's tail limit
       included (design notes "The TIA's static curve folds back at ss_hot"
       and "The second model's post-amplifier gave twice its gain").
     - Own row model_thd_large, 1.00 dB at worst (ss_hot, run A). Run D:
       three transistor points of the linearity sweep at each corner; at
       500 and 1000 uA pp the model lies within 1.0 dB, and at 200 uA pp
       around 250 uA it is 1.1 to 3.8 dB pessimistic, more than 3 dB at
       ss_hot and ss_cold, noted in the record.
   * - 24
     - The model's noise ignored the photocurrent: at 250 uA, 255.4 against
       298.0 nA (tt).
     - serious
     - The sinks' noise from .noise of the offset loop at 0, 250 and
       500 uA, as a white floor, channel noise and the gate's noise, each
       following the sink's transconductance at its current; the
       photodiode's capacitance an instance parameter, c_pd, of the en
       term (design note "Model noise under light 4.6 % low at ss_hot").
     - Own row model_noise_light, 2.8 % at worst (ss_hot, run A); at tt
       300.3 against 300.5 nA.
   * - 25
     - The README's schematic column could not be repeated.
     - moderate
     - ``make schematic-rows`` puts tia_core's wire-load estimates back in a
       copy of its schematic and runs the transimpedance, bandwidth,
       peaking, noise and THD rows on it at the four corners.
     - Its record on commit 3db6ce2 (run G of the datasheet), quoted in the
       README.
   * - 28
     - Model cards existed only after a sign-off run.
     - moderate
     - The cards of run A committed in model/cards with their generator
       (``make model-cards``), and a deck for users,
       benches/model_instance.sp.
     - tests/test_model_deck.py compiles the model and runs the deck from a
       copy of the committed files.

Ninth reading: overload and the supply above 2 GHz
--------------------------------------------------

The review of the second version as built (same document, section "Review of
the second version as built") found findings 39 to 44, and the review of the
plan for overload, the drawn block and the differential first cut found 45
and 46. Figures marked run A come from ``signoff run signoff/tia.toml`` on
commit 78779ab (SIGNOFF OPEN: every row met, five of the six planted faults
caught, and small_postamp_coils listed in signoff/pending, see finding 40);
run B from ``signoff run signoff/core.toml`` on the same commit (SIGNOFF
PASS); the overload and crossing records from ``make overload`` and ``make
crossings`` on the same commit ("Corner runs outside CI"); run D from ``make
model-records`` and run H from ``make datasheet-runs``, both on commit
363854a, whose circuits are 78779ab's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Past the offset loop's range nothing held the TIA input: a 3 mA
       burst, with the photodiode's junction modelled, held pd at 2.14 V
       at ss_hot (2.17 V peak) and 2.32 V at tt (2.47 V peak), and after
       it the output took 8.9 us (ss_hot) to return within 10 mV, the
       integrator wound up at its rail.
     - serious
     - A diode-connected lvt NMOS (10 um, two fingers) from the input side
       of each Rf to out, the same on the dummy, drawn beside its Cf; an
       anti-windup in dcoc that compares a 1/16 replica of the sink's
       current with 45 uA and, near 800 uA of sink current, draws on the
       integrator's non-inverting input, so that the OTA holds int with
       its inputs balanced (design notes "Offset loop wound up under
       overload, and the first anti-windups that failed" and "Core: the
       outputs' coupling to the taps balanced, and the input clamps
       drawn").
     - Own rows overload_input, 1.211 V at worst (ss_hot), and
       overload_recovery, 7.02 us at worst (ss_hot), both run A. The
       overload record: bursts of 1 to 5 mA give pd 0.89 to 1.89 V at its
       peak and the same recovery at each corner (3.60 to 7.02 us); the
       sink carries 624 to 991 uA at the light's end. The rows that the
       clamp could move stay met: bandwidth 1325 MHz, peaking 0.03 dB,
       noise 333.7 nA, TIA phase margin 79.6 degrees; and those that the
       anti-windup could move: offset 4.23 mV, loop and OTA phase margins
       81.5 and 80.0 degrees, start-up 11.3 us (run A).
   * - 40
     - The supply rows stopped at 2 GHz, under the post-amplifier loads'
       resonance near 2.8 GHz: at 2.82 GHz -19.3 dB at ff_cold, each output
       carrying +10.6 dB of common-mode ripple, and the cathode path
       -26.8 dB; the extraction read 6 dB worse than the schematic through
       the outputs' unequal coupling to the taps.
     - serious
     - The supply and cathode benches swept to 5 GHz, and psrr prints the
       outputs' common mode; the outputs' couplings to the taps balanced to
       0.17 and 0.05 fF in layout/tia_core.tcl; 33 ohm dampers across the
       post-amplifier coils (spice/coil_damper.spice) after a filtered rail
       failed headroom and 50 ohm dampers missed the cathode path at a
       crossing (design note "The supply above 2 GHz: a rail for the coils
       failed headroom, dampers across the post-amplifier coils kept it").
       The model carries the damper. The planted fault small_postamp_coils
       is no longer caught: the dampers leave 1 nH coils 3.0 to 4.8 % from
       the model's bandwidth, under the row's 10 % (run A); it stays in as
       a listed miss, and the new fault undamped_postamp_coils guards the
       dampers (caught, 27.0 % at ff_cold).
     - supply_rejection -34.12 dB (ss_hot, 0 uA), supply_rejection_mismatch
       -34.46 dB, cathode_path -35.40 dB (ss_cold, 0 uA), all from 10 kHz
       to 5 GHz (run A); the outputs' common mode at most -0.50 dB per volt
       of vdd, at 10 kHz (run A's psrr runs); the crossing record,
       -33.99 dB and -34.43 dB at worst (ff_hot_rchigh). Run B: the core's
       own bandwidth 1509 MHz at ss_hot, DRC clean, LVS matched. The supply
       plot of the datasheet (run H).
   * - 41
     - The response below 10 MHz is not judged: the offset loop lifts it by
       up to 0.96 dB near 1 MHz at 500 uA.
     - minor
     - Stated in the datasheet, with the loop's corner against the average
       photocurrent.
     - The datasheet's offset-loop curve and its table of low-frequency
       corners (run H).
   * - 42
     - The model's integrator stopped 36 mV under the OTA's rail at ss_hot,
       and under overload the model's input rose to 0.90 V where the
       transistors' reached 1.78 V.
     - moderate
     - The integrator held hard at the OTA's rails, as the offset loop's
       block run finds them at the corner, with the anti-windup's top where
       the circuit has one; the input clamp in the model's static law
       (design notes "The model did not follow the transistors through an
       overload" and "The model's integrator wound up where the
       anti-windup holds it").
     - Own row model_recover, 2.82 % at worst (ss_cold, run A).
   * - 43
     - Off its fitting amplitudes the model split its distortion
       differently: HD2 about 13 dB above the transistors' at ss_hot, while
       HD3 set both THDs.
     - minor
     - The model records give HD2 and HD3 beside THD, for the model's sweep
       and for the three transistor points.
     - Run D's linearity record; tests/test_model_records.py on a small
       case.
   * - 44
     - The model's cards ran at 27 C at every corner.
     - minor
     - The model bench runs at its corner's temperature, and each card
       sets and names it (a .temp line and a "holds for" comment).
     - The model bench stops when the corner's temperature and the
       header's disagree; tests/test_model_cards.py checks that each copied
       card names its temperature. model/cards holds run A's cards.
   * - 45
     - A 6 us recovery row could not be met at ss_hot, where the loop's
       corner is lowest.
     - serious
     - The row at most 8 us, aim 7, as the plan set it.
     - overload_recovery 7.02 us at ss_hot (run A): within the row, and
       0.02 us over the aim.
   * - 46
     - The 5 GHz rows depended on a layout balance planned for a later
       issue, and the rail's area was in no table.
     - serious
     - The balance drawn first, in this issue; the rail then sized from
       what the balance left, and dropped for dampers, which take no MIM
       area.
     - The couplings within 0.3 fF (design note "Core: the outputs'
       coupling to the taps balanced, and the input clamps drawn"); the
       cathode row met by the balance with the dampers (run A). The
       datasheet's area table gives the dampers' resistor area.
   * - \-
     - The documents gave start-up at any light (it is slower in the dark)
       and the clamp at any time (it needs the bias).
     - minor
     - Start-up row at 250 uA; both conditions stated.
     - The results tables; the clamp text of both documents.
