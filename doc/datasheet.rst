pamlinktia receiver front end
=============================

pamlinktia turns the photocurrent of an on-die photodiode into a differential
voltage for a 2.5 Gb/s PAM4 receiver (1.25 GBd) on SKY130. A cascoded
common-source TIA with shunt feedback converts the current, and an identical
dummy TIA with 150 fF on its input gives the pseudo-differential reference.
The dummy's 150 fF returns to its own pin, pdr, which the integrator ties to
the photodiode's cathode node. A degenerated differential post-amplifier with
shunt-peaked coil loads amplifies the difference; a 33 ohm damper across each
of its coils holds the loads' resonance near 2.8 GHz under a Q of 1, so
supply ripple there does not reach the outputs. An offset-cancellation loop
senses the outputs and sinks the average photocurrent at the TIA input, with
a folded-cascode OTA whose NMOS output stage keeps the sink's gate drive
referenced to vss. Past the loop's range a diode-connected lvt NMOS across
each feedback resistor clamps the TIA input, and an anti-windup holds the
integrator near the top of the sink's range, so the front end
recovers from a burst of light as from an ordinary step (`Overload`_). A
beta-multiplier reference with start-up biases every block. The cell to instantiate is rx_frontend, and a Verilog-A model of the
same cell is given for system simulation (see `Behavioural model`_).

::

    cathode node --+-- photodiode --> pd
                   +-- pdr

                   coil x2                          coil x2
                     |                                 |
    pd --+---[ TIA ]---- tap_m --+            +--- outp ------+
         |                       +-[ post-amp ]                |
         |   [ dummy TIA ]- tap_r+            +--- outn ----+  |
         |        |                                         |  |
         |   150 fF to pdr, pedestal sink               [ R_int, C_int ]
         |                                                  |
         +--- main sink <--- gate filter <--- [ OTA integrator ]

    bias: beta multiplier with start-up, current outputs to every block

The core (TIA, dummy TIA, cascode replica and post-amplifier) is drawn by a
Magic script from the PDK's device generators, with the dummy's MIM returned
to the pdr pin on its bottom edge. The picture below is made by
doc/plot_layout.py (``make picture``). The offset loop and the bias block are
not drawn yet, nor are the dampers, and the four peaking coils (two 5 nH
coils on the post-amplifier loads, two 1 nH coils on the TIA loads) are SPICE
subcircuits written by the coil generator, placed outside the core. The
input clamps are drawn beside their Cf, the same in the main and the dummy
TIA.

.. image:: tia_core_layout.png
   :alt: Layout of tia_core

Pins
----

====  =========  ====================================  ==================================
Pin   Direction  Function                              Load in every testbench
====  =========  ====================================  ==================================
vdd   supply     supply, 1.62 to 1.98 V                ideal source
vss   ground     ground, and the core's only           ideal ground
                 substrate tap
pd    input      photocurrent, flowing into pd         photodiode model, 150 fF from pd
                                                       to the photodiode's cathode node,
                                                       which the testbenches drive from
                                                       a source at vdd
pdr   input      return of the dummy TIA's 150 fF;     the photodiode's cathode node
                 the integrator ties it to the
                 photodiode's cathode node; no DC
                 current
outp  output     differential output, rises against    100 fF to ground
                 outn with more light
outn  output     differential output                   100 fF to ground
====  =========  ====================================  ==================================

pdr belongs next to the photodiode, on the same node as its cathode, so that
ripple of that node reaches pd and the dummy's input alike (see `Supply
rejection`_). A pdr on vss instead turns the cathode path from -35.4 dB at
worst into +6.2 to +7.3 dB (the planted fault dummy_load_to_vss in run A).
benches/instance.sp is a deck to copy for an instance; the README gives it
with the library to include.

The levels below are the operating point of the levels testbench and the
200 uA pp sine of the THD testbench (100 MHz around 250 uA, last four
periods), from run H (see `Runs`_), with the core extracted. The offset loop
takes the average photocurrent, so pd and the output common mode move by
less than 1 mV from 0 to 500 uA.

=======  ======  ==================  ======================  ======================
Corner   pd (V)  Output common mode  Differential swing at   Swing of outp alone
                 (V)                 200 uA pp (mV pp)       (mV pp)
=======  ======  ==================  ======================  ======================
tt       0.706   1.471               367                     197
ss_hot   0.693   1.258               422                     234
ss_cold  0.741   1.345               404                     218
ff_cold  0.696   1.639               310                     165
=======  ======  ==================  ======================  ======================

With no mismatch, outp sits 0.1 to 0.2 mV above outn. With the dampers the
response peaks 0.03 dB at ff_cold, its worst. Before them the peaking there
(0.87 dB on commit 49ad329) relied on about 166 fF on each output (the
100 fF load, the wiring and the offset loop's input resistors; design note
"Core alone peaked 2.2 dB at ff_cold"). A next stage lighter than 100 fF was
not run with the dampers.

Operating conditions
--------------------

=========================  ======================================================
Condition                  Range
=========================  ======================================================
Supply (vdd)               1.62 to 1.98 V
Temperature                0 to 100 C
Average photocurrent       0 to 500 uA
Signal in the testbenches  PAM4 at 1.25 GBd, 200 uA pp around 250 uA average
Photodiode capacitance     150 fF in the rows; 100 to 350 fF, with 0 or
                           100 ohm in series, in `Photodiode range`_
Ripple on the cathode      at most 3.6 mV from 10 kHz to 5 GHz, for a
node                       photodiode within 15 % of the dummy's 150 fF
                           (`Supply rejection`_)
Load on each output        100 fF
=========================  ======================================================

The rows are judged at four corners, except power, the 256-symbol eye and
coil Q, which are judged at tt alone. The resistor and capacitor corners
follow the transistors, and the offset and supply-rejection mismatch rows
take 30 mismatch samples at tt.

=======  =======  ========  =====  =============
Corner   Process  vdd (V)   T (C)  res and cap
=======  =======  ========  =====  =============
tt       tt       1.8       27     typical
ss_hot   ss       1.62      100    high
ss_cold  ss       1.62      0      high
ff_cold  ff       1.98      0      low
=======  =======  ========  =====  =============

The crossings of transistor and passive corners, a 300-sample mismatch run at
three corners and bright bursts of 1 to 5 mA are run outside CI and are
described in "Corner runs outside CI"; every row is met at the crossings.

Results
-------

Each figure is the worst over every corner and condition of its row, and
"Where" names the corner. The rows hold at 0 and 500 uA of average
photocurrent, unless the row names its own condition. The source says what
was simulated:

- extracted: tia_core from its capacitance-only extraction, and the offset
  loop, the bias block and the coils from their SPICE netlists (they have no
  layout), with the wire-load estimates between blocks and inside the blocks
  that are not drawn,
- schematic: the block's own SPICE netlist, with no layout,
- model: the behavioural model, with its card made at that corner by the
  model testbench from the extracted netlists. The error rows compare the
  model with the whole front end on those same netlists, so they judge the
  model against the extracted transistors.

=========================================================  =================  ==========  ===============  =========  ===
Row                                                        Limit              Worst       Where            Source     Run
=========================================================  =================  ==========  ===============  =========  ===
Transimpedance at 10 MHz (transimpedance)                  at least 60 dBohm  63.9 dBohm  ff_cold, 0 uA    extracted  A
Bandwidth, -3 dB (bandwidth)                               at least 750 MHz   1325 MHz    ss_hot, 500 uA   extracted  A
In-band peaking (peaking)                                  at most 2 dB       0.03 dB     ff_cold, 0 uA    extracted  A
Input noise, 1 MHz to 1 GHz (noise)                        at most 400 nA     333.7 nA    ss_hot, 500 uA   extracted  A
THD, 200 uA pp at 100 MHz around 250 uA (thd)              at most -30 dBc    -46.8 dBc   ss_cold          extracted  A
Output offset, worst of 30 samples (offset)                at most 10 mV      4.2 mV      tt, 0 uA         extracted  A
Offset loop phase margin (loop_phase_margin)               at least 60 deg    81.5 deg    ss_cold, 500 uA  extracted  A
Power at tt, no light (power)                              at most 19 mW      11.6 mW     tt               extracted  A
PAM4 eye ratio, 256 symbols (function_tt)                  at least 0.5       0.968       tt               extracted  A
PAM4 eye ratio, 64 symbols (function)                      at least 0.5       0.961       ss_hot           extracted  A
TIA and dummy TIA phase margin (tia_phase_margin)          at least 45 deg    79.6 deg    ss_cold          extracted  A
OTA phase margin, in place (ota_phase_margin)              at least 60 deg    80.0 deg    ss_cold, 500 uA  extracted  A
Start-up at 250 uA (ramp, and release from zero bias      at most 50 us      11.3 us     ss_cold          extracted  A
current) (startup)
Coil Q at 1 GHz, each coil (coil_q)                        at least 8         8.52        tt, coil_tia     schematic  A
Model bandwidth error (model_bandwidth)                    at most 10 %       0.22 %      ss_cold          model      A
Bandwidth, stretch (bandwidth_1ghz)                        at least 1000 MHz  1325 MHz    ss_hot, 500 uA   extracted  A
Level-mismatch ratio, stretch (rlm)                        at least 0.95      0.970       ss_cold          model      A
Supply rejection, 10 kHz to 5 GHz, own row                 at most -30 dB     -34.1 dB    ss_hot, 0 uA     extracted  A
(supply_rejection)
Supply rejection, 30 samples, own row                      at most -25 dB     -34.5 dB    tt, 500 uA       extracted  A
(supply_rejection_mismatch)
Cathode path, 10 kHz to 5 GHz, own row (cathode_path)      at most -30 dB     -35.4 dB    ss_cold, 0 uA    extracted  A
pd's peak in a 2 mA burst, own row (overload_input)        at most 1.5 V      1.21 V      ss_hot           extracted  A
Recovery after the burst, own row (overload_recovery)      at most 8 us       7.02 us     ss_hot           extracted  A
Smallest VDS - VDSAT, own row (headroom)                   at least 50 mV     119 mV      ss_hot           extracted  A
Rise past the 1 dB edge, own row (rise)                    at most 1 dB       0 dB        every corner     extracted  A
Model transimpedance error, own row (model_gain)           at most 0.5 dB     0.02 dB     ff_cold          model      A
Model peaking error, own row (model_peaking)               at most 0.5 dB     0.01 dB     ff_cold          model      A
Model step settling error, own row (model_step)            at most 20 %       1.5 %       tt               model      A
Model THD error at 600 MHz, own row (model_thd_600)        at most 3 dB       0.90 dB     tt               model      A
Model THD error at 1 mA pp, own row (model_thd_large)      at most 3 dB       0.35 dB     ss_hot           model      A
Model noise error at 250 uA, own row (model_noise_light)   at most 5 %        0.29 %      ss_hot           model      A
Model recovery error after a 2 mA burst, own row           at most 20 %       2.8 %       ss_cold          model      A
(model_recover)
Core bandwidth, core alone (core_bandwidth)                at least 750 MHz   1509 MHz    ss_hot           extracted  B
=========================================================  =================  ==========  ===============  =========  ===

In the dark, start-up takes longer, because only the pedestal's error drives
the integrator up from vss. The start-up row does not cover that case.

Runs
~~~~

A
   ``signoff run signoff/tia.toml`` on commit 78779ab. Its last line was
   ``SIGNOFF OPEN tia (not signed off): 3 passed; open: faults; not
   applicable: logic, liberty, arcs, reference, goals``. The lock, the
   rebuilt views and the 31 rows passed, and both stretch rows were met. Five
   of the six planted faults were caught (dummy_load_to_vss,
   undamped_postamp_coils, sink_at_pedestal, dead_startup and
   swapped_integrator_inputs); small_postamp_coils was not, and stands in
   signoff/pending: with the dampers across the post-amplifier coils, 1 nH
   coils leave the bandwidth 3.0 to 4.8 % from the model's, under the
   model_bandwidth row's 10 % (`Model against transistors`_).
B
   ``signoff run signoff/core.toml`` on commit 78779ab. Its last line was
   ``SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals``, with
   DRC clean, LVS matched (32 devices, 15 ports), 542 fF of extracted wiring,
   a core area of 5972.9 um² and the planted fault unjoined_input_halves
   caught by LVS.
C
   ``make overload`` and ``make crossings`` on commit 78779ab, the records of
   "Corner runs outside CI".
D
   ``make model-records`` on commit 363854a, whose circuits are those of run
   A, the model's long records ("Long records on the behavioural model") on
   cards made by the same model testbench as run A's, with three transistor
   points of the linearity sweep at each corner.
E
   ``make pd-range`` on commit 78779ab, the photodiode range
   (`Photodiode range`_).
F
   Single ``signoff sim`` commands on commit 363854a, each named where its
   figure is given.
G
   ``make schematic-rows`` on commit 78779ab, which runs ``signoff sim
   --schematic`` on benches/records/schematic_rows.toml, one simulation at a
   time, for the transimpedance, bandwidth, peaking, noise and THD rows with
   tia_core's schematic and its wire-load estimates put back (`Rows on the
   schematic`_).
H
   ``make datasheet-runs`` on commit 363854a, which makes every plot of this
   datasheet but the linearity plot, and the `Curves for integration`_. It
   runs the testbenches of run A's rows again (the coil testbench at 27 and
   100 C), then the group_delay, zout, low_cutoff and step testbenches, the
   thd testbench at five more averages, the model testbench at the four
   corners and the model's PRBS13Q eye on those cards. Every run ended with
   exit status 0 but the coil run's, whose coil_q row is missed at 100 C by
   design (the row holds at 27 C). It gives the same figures as run A for
   the transimpedance, bandwidth, peaking, rise, noise at 0 uA (tt and
   ss_hot), THD, eye (256 symbols), power, coil, supply-rejection and
   cathode-path rows, and its model testbench and model eyes give run A's
   and run D's figures.

signoff's own table labels every row of the models configuration "met on the
schematic", and its values.csv gives "schematic" as the netlist, although run
A simulated tia_core from its extraction (its notes list only coil_tia, coil,
coil_damper, dcoc and bias as simulated without a layout). The sources above follow the
netlists that were simulated. The specification asks for THD on the
schematic, and run G gives -47.0 dBc at worst there (ss_cold), against
-46.8 dBc extracted in the table above (run A).

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

Extracted. Transimpedance, bandwidth and noise are given at 0 and 500 uA
average photocurrent. Noise comes from run A's noise row, the rest from run
H.

=======  =================  ===============  =========  ============  ======  =====
Corner   Transimpedance at  Bandwidth (MHz)  THD (dBc)  Noise (nA)    Supply  Power
         10 MHz (dBohm)                                               (mA)    (mW)
=======  =================  ===============  =========  ============  ======  =====
tt       65.38, 65.36       1778, 1771       -52.0      258.9, 308.4  6.47    11.65
ss_hot   66.65, 66.58       1330, 1325       -48.0      288.3, 333.7  5.11    8.28
ss_cold  66.30, 66.27       1503, 1499       -46.8      238.4, 284.0  4.70    7.61
ff_cold  63.91, 63.93       2212, 2197       -53.8      260.1, 314.8  8.62    17.06
=======  =================  ===============  =========  ============  ======  =====

The power row holds at tt alone. At ff_cold the front end draws 17.1 mW, of
the 19 mW that the specification allows at tt. The noise rises with the
photocurrent because the main sink carries it (45 to 55 nA more at 500 uA);
the photocurrent's own shot noise is not included. The dampers across the
post-amplifier coils leave the response without peaking at every corner but
ff_cold (0.03 dB), and the bandwidth at tt is 1778 MHz where the undamped
loads gave 2650 MHz (commit 49ad329); the rows' 750 and 1000 MHz are met
with 1325 MHz at ss_hot. The input noise density at 0 uA is 7.6 pA/√Hz at tt
and 8.0 pA/√Hz at ss_hot near 100 MHz, rises to about 20 pA/√Hz at 1 MHz,
and reaches 9.2 and 10.9 pA/√Hz at 1 GHz.

Supply rejection
----------------

The front end is pseudo-differential: both TIAs see vdd alike through their
loads, and the post-amplifier takes their difference. Two paths remain, each
with its own row:

- the block's own path (psrr testbench, row supply_rejection): 1 V AC on vdd
  alone, the photodiode's cathode and pdr on their own quiet node, the
  differential output per volt of vdd from 10 kHz to 5 GHz. The main sink's
  gate drive comes from an NMOS output stage and a gate filter that return to
  vss, so the offset loop does not turn vdd into current at pd; what is left
  is the difference of the two inputs' capacitance at the top of the band.
  The post-amplifier's loads would resonate near 2.8 GHz and lift the
  ripple that vdd puts on both outputs, and the layout's slightest
  difference between the two sides would turn it into a difference; 33 ohm
  across each post-amplifier coil holds that resonance under a Q of 1, and
  the outputs' couplings to the two taps are drawn within 0.3 fF of each
  other (design note "The supply above 2 GHz: a rail for the coils failed
  headroom, dampers across the post-amplifier coils kept it").
- the cathode path (cathode testbench, row cathode_path): the cathode node
  and pdr driven together with 1 V AC, vdd quiet. The photodiode is modelled
  by a MIM of 150 fF at tt, so that it follows the kit's capacitor corner as
  the dummy's MIM does.

.. figure:: plots/supply.png
   :alt: Supply rejection and cathode path against frequency

   Differential output per volt of ripple against frequency at the four
   corners, from 10 kHz to 5 GHz, at 0 uA (solid) and 500 uA (dashed): vdd
   alone (top, psrr testbench), the outputs' common mode per volt of vdd
   (middle, same runs) and the cathode node with pdr (bottom, cathode
   testbench), with the rows' limit of -30 dB. Extracted, run H. Generated
   by doc/plot_datasheet.py.

=======  ================================  =======================  ================================
Corner   vdd path, worst (dB),             Outputs' common mode,    Cathode path, worst (dB),
         0 and 500 uA                      worst (dB per V of vdd)  0 and 500 uA
=======  ================================  =======================  ================================
tt       -43.6 (5 GHz), -39.0 (5.5 MHz)    -0.52 (10 kHz)           -40.5 (2.0 GHz), -41.5 (1.4 GHz)
ss_hot   -34.1 (1.2 GHz), -35.1 (3.6 MHz)  -0.72 (10 kHz)           -35.5 (1.5 GHz), -43.6 (1.2 GHz)
ss_cold  -34.6 (1.5 GHz), -35.3 (1.4 GHz)  -0.54 (10 kHz)           -35.4 (1.7 GHz), -43.2 (1.7 GHz)
ff_cold  -38.0 (2.0 GHz), -37.4 (2.0 GHz)  -0.50 (10 kHz)           -40.2 (1.7 GHz), -35.8 (1.8 GHz)
=======  ================================  =======================  ================================

These figures are from run A's psrr and cathode runs, and run H gives the
same. The common mode is worst at the bottom of the band, where each output
follows vdd through its load, and falls from there; no resonance lifts it
above 0 dB. With 30 mismatch samples at tt
the vdd path reads -34.5 dB at worst (row supply_rejection_mismatch, run A).
Seen from the sink, the main sink's gate lies 46.2 to 50.7 dB below vdd from
10 kHz to 300 MHz at 30 and 530 uA of sink current at the four corners
(block testbench blk_dcoc_supply, run F: ``signoff sim signoff/tia.toml
blk_dcoc_supply --corner tt,ss_hot,ss_cold,ff_cold --at isink=30u,530u``).

A real photodiode does not follow the kit's capacitor corner. The
cathode_ripple testbench sets an ideal photodiode 15 % above and then 15 %
below the dummy-sized MIM at each corner and prints the ripple on the cathode
node, at the worst frequency from 10 kHz to 5 GHz, that moves the output by
1 % of a PAM4 level step (a third of the 200 uA pp signal). That is the
cathode node's allowed ripple (run F: ``signoff sim signoff/tia.toml
cathode_ripple --corner tt,ss_hot,ss_cold,ff_cold --at iavg=0,500u``):

=======  ========  ===========================  ===========================
Corner   MIM (fF)  Allowed ripple, 0 uA (mV)    Allowed ripple, 500 uA (mV)
=======  ========  ===========================  ===========================
tt       149.7     4.25                         4.11
ss_hot   170.5     5.05                         4.99
ss_cold  170.5     4.41                         4.51
ff_cold  130.3     3.69                         3.60
=======  ========  ===========================  ===========================

Each figure is the smaller of the two orders. The integrator keeps the
cathode node within 3.6 mV from 10 kHz to 5 GHz, or keeps the photodiode
closer to 150 fF. Before the dampers the figure was 2.9 mV at worst (10 kHz
to 2 GHz, on commit 3bb9224); with them the response is lower at the top of
the band, and the worst frequency lies at 1.2 to 2.1 GHz.

Overload
--------

Past the offset loop's range the light that the sink cannot take flows
through Rf, and the TIA input would rise until the photodiode's own junction
held it, above the 1.8 V devices' rating. A diode-connected lvt NMOS (10 um
in two fingers, length 0.15) across each Rf, from its input side to out,
stops that: in normal operation out sits above the input and the clamp is
off, and under overload pd rises only by the clamp's drop above the TIA's
output floor. The clamp needs the TIA biased. Light present while the supply
comes up lifts pd to about a junction drop above the cathode node, over the
rating, until the bias starts. The dummy TIA has the same clamp, drawn alike.
While the loop
is out of range the OTA would drive its output, int, to its rail; an
anti-windup in dcoc compares a 1/16 replica of the sink's current with
45 uA and, as the sink nears the top of its range, draws on the
integrator's non-inverting input, so the OTA holds int with its inputs
together, and integration resumes as soon as the light ends.

The overload testbench (benches/overload.sp) models the photodiode as its
current with its junction beside it, a diode from pd to the cathode node
with 5 ohm in series, and sends a burst from the dark, held 10 us, then
dark again. Its own rows judge a 2 mA burst, four times the largest average:
pd's peak while lit (overload_input, at most 1.5 V, under the cathode's
lowest 1.62 V and the 1.98 V rating) and the time from the light's end to
the output within 10 mV of its offset before the burst (overload_recovery,
at most 8 us). ``make overload`` (run C) repeats it at 1, 2, 3 and 5 mA:

=======  ===============  ===============  ================  ===============
Corner   pd's peak, 2 mA  pd's peak, 5 mA  Sink at the       Recovery, every
         (V)              (V)              light's end (uA)  burst (us)
=======  ===============  ===============  ================  ===============
tt       1.131            1.694            808 to 830        4.89 to 4.90
ss_hot   1.211            1.885            780 to 813        7.01 to 7.02
ss_cold  1.188            1.795            624 to 635        6.05
ff_cold  1.067            1.570            962 to 991        3.60 to 3.63
=======  ===============  ===============  ================  ===============

The sink's current at the light's end is where the loop runs out at that
corner: light beyond it flows through the clamp. Recovery does not depend on
the burst, since the integrator never leaves the anti-windup's hold; it is
the loop's own falling step to the dark, where its corner is lowest (65 kHz
at ss_hot). pd stays under 1.5 V up to 3 mA at every corner (1.435 V at
ss_hot) and under the 1.98 V rating at 5 mA. The model follows: its
recovery is within 2.8 % of the transistors' at each corner (model_recover
row, `Model against transistors`_). The testbench's own figures at 2 mA are
run A's.

Rows on the schematic
---------------------

The specification asks for THD on the schematic, simulated with junction
areas and estimated wire loads. spice/tia_core.spice is the drawn core's LVS
source and cannot hold ideal capacitors, so its estimates left it when the
core was drawn. ``make schematic-rows`` (run G) builds a copy,
build/schematic/tia_core.spice, with the first cut's eight estimates from
spice/tia_core_wires.inc put back inside the subcircuit: 20 fF on each TIA
input, 10 fF on each TIA output, 15 fF on each tap and 15 fF on each output.
That file gives the wiring that each one stands for beside what the
extraction puts on the same net. The dummy's MIM, now 142.8 fF to pdr, is drawn
for 6.8 fF of wiring that no estimate stands for, so ref carries that much
less than in the layout. The other cells are simulated as in every run.

.. include:: records/schematic_rows.rst

Every row that it ran is met. On commit 3db6ce2, before the dampers, the
estimates left THD where it was (-47.01 dBc at ss_cold without them) but
mattered for peaking: without them the schematic peaked 2.21 dB at ff_cold
and 0 uA, over the 2 dB limit (``signoff sim signoff/tia.toml thd ac
--schematic --corner ss_cold,ff_cold -j 1`` on that commit). With the
dampers the schematic with its estimates peaks 0.05 dB there, and the
extraction 0.03 dB (run A); the schematic without its estimates was not run
again.

Photodiode range
----------------

The rows are judged with a 150 fF photodiode. ``make pd-range`` (run E) runs
the ac and noise testbenches' figures for a photodiode of 100 to 350 fF,
with 0 and 100 ohm in series, at tt and ss_hot with no photocurrent:

.. include:: records/pd_range.rst

With 350 fF behind 100 ohm the front end keeps 972 MHz and 327.6 nA at
ss_hot, over the specification's 750 MHz and under the 1000 MHz of the
stretch row, which is judged with 150 fF; no case peaks. At 150 fF, 100 ohm
in series costs 74 MHz at tt (1778 against 1704 MHz) and 43 MHz at ss_hot. The dummy's 150 fF stays as it is, so a photodiode far from 150 fF also
unbalances the cathode path (`Supply rejection`_).

Area
----

==================================  ==================  ==========================
Part                                Area                Source
==================================  ==================  ==========================
tia_core, drawn                     5973 um²            run B
coil (5 nH), two                    0.124 mm² each      square of its 352 um
coil_tia (1 nH), two                0.114 mm² each      square of its 338 um
Offset loop and bias block          not drawn           none
Dampers (coil_damper)               not drawn           none
==================================  ==================  ==========================

The four coils take 0.476 mm², so they set the front end's area. The offset
loop, the bias block and the dampers have no layout yet, so the total area is
not known. The dampers' twelve resistor bodies take 157 um² (5.73 by
2.28 um each), before their heads, spacing and wiring.
Summed from their netlists, their MIM plates take 9,604 um² (dcoc 6,948,
ota 2,656) and their resistor bodies 1,762 um², before spacing and wiring.
Every capacitor there is a MIM unit of at most 30 by 30 um and every
resistor a width that the kit's generators draw (tests/test_drawable_sizes.py).

Peaking coils
-------------

Both coils are octagonal spirals on met5 shunted by met4, with a met4
underpass, over a patterned poly shield. The generator (pamtia/coil.py)
computes their pi model from the geometry and writes spice/coil.spice and
spice/coil_tia.spice. Every figure below but L at 10 MHz and the highest Q
is printed by the generator's commands in the Makefile (``make build``) on
commit 41039b8. Those two come from run H's coil testbench, an ngspice
AC sweep of the generated subcircuits from 10 MHz to 10 GHz at 50 points a
decade. Where both give a figure (L and Q at 1 GHz, self-resonance) they
agree to the digits shown.

========================  ===============================  ===============================
Figure                    coil (post-amplifier loads)      coil_tia (TIA loads)
========================  ===============================  ===============================
Geometry                  3.875 turns, 352 um, 22 um wide  1.75 turns, 338 um, 48 um wide
Ls                        5.02 nH                          1.005 nH
L at 10 MHz               5.21 nH                          1.05 nH
L at 1 GHz                5.74 nH                          1.06 nH
Q at 1 GHz, 0 C           9.24                             9.19
Q at 1 GHz, 27 C          8.57                             8.52
Q at 1 GHz, 100 C         7.20                             7.16
Highest Q, 27 C           9.8 at 1.58 GHz                  15.0 at 3.16 GHz
Self-resonance, 27 C      3.15 GHz                         6.80 GHz
Cox per port, Cs          405 fF, 99 fF                    396 fF, 157 fF
Footprint                 0.124 mm²                        0.114 mm²
========================  ===============================  ===============================

L and Q are taken from Y11 with port 2 and the substrate grounded, L as
Im(1/Y11)/ω and Q as -Im(Y11)/Re(Y11). The coil_q row is judged at 27 C,
where both coils meet its 8. The metal's temperature coefficient acts in
every testbench, so at 100 C Q at 1 GHz is 7.20 (coil) and 7.16 (coil_tia),
under the 8 that the row asks at 27 C (run H's coil testbench at 27 and
100 C, `Plots`_). The rows at ss_hot are simulated with the coils at 100 C.

Curves for integration
----------------------

These curves describe the front end as the next stage and the link see it.
They come from run H with the core extracted, at the four corners and, where
the average photocurrent matters, at 0 and 500 uA. No row judges them.

=======  ==========  =================  =================  ===========  ===============
Corner   Delay at    Delay spread,      Delay spread,      Zout at 10   Zout highest
         1 GHz (ps)  10 MHz to 1 GHz,   30 MHz to 1 GHz,   MHz and      above 10 MHz
                     0 and 500 uA (ps)  0 and 500 uA (ps)  1 GHz (ohm)  (ohm)
=======  ==========  =================  =================  ===========  ===============
tt       193.7       54.5, 117.8        24.1, 30.1         576, 597     598 at 1.20 GHz
ss_hot   250.6       45.1, 98.1         20.4, 24.3         690, 705     705 at 0.96 GHz
ss_cold  226.0       47.9, 114.7        21.4, 26.5         659, 678     678 at 1.05 GHz
ff_cold  154.3       47.1, 91.5         25.2, 33.2         479, 499     502 at 1.38 GHz
=======  ==========  =================  =================  ===========  ===============

=======  =============  ===========  ==========  =================
Corner   Low-frequency  Settling,    Settling,   Swing at 200 uA
         corner, 0 and  transistors  model (us)  pp, 100 to 500 uA
         500 uA (kHz)   (us)                     (mV pp)
=======  =============  ===========  ==========  =================
tt       88.4, 233.6    2.80         2.76        366 to 367
ss_hot   64.7, 171.4    3.99         3.93        420 to 423
ss_cold  66.4, 193.7    3.62         3.58        403 to 404
ff_cold  121.4, 304.9   2.05         2.01        310 to 311
=======  =============  ===========  ==========  =================

Group delay
~~~~~~~~~~~

The group delay is -dφ/dω of (outp - outn) over the photocurrent, taken
from an AC sweep at 100 points a decade (group_delay testbench). The figure
asked of it is its spread, maximum less minimum, from 10 MHz to 1 GHz, which
reads 45 to 55 ps with no light and 92 to 118 ps at 500 uA. Most of that
spread lies under 30 MHz, where the response still shows the offset loop,
and moves with the photocurrent as the loop does. The transimpedance peaks
near 1 MHz, 0.34 to 0.35 dB above its 10 MHz value with no light and 0.82
to 0.96 dB at 500 uA, before it falls to the loop's corner, and the delay
dips near 6.5 to 12 MHz as that peak rolls off. From 30 MHz to 1 GHz the
delay stays within 20 to 33 ps, most of it the rise toward 1 GHz, where the
response begins to fall. The delay at 1 GHz does not move with the
photocurrent (within 0.1 ps).

.. figure:: plots/group_delay.png
   :alt: Group delay against frequency at four corners

   Group delay of the differential transimpedance at the four corners, at
   0 uA (solid) and 500 uA (dashed), with the band of the spread shaded and
   the specification's 750 MHz bandwidth limit marked. The legend gives the
   spread from 10 MHz to 1 GHz at 0 and 500 uA. group_delay testbench,
   extracted, run H. Generated by doc/plot_datasheet.py.

Output impedance
~~~~~~~~~~~~~~~~

The zout testbench drives 1 A AC into outp and out of outn, with no load on
the outputs, so the curve is the block's own and the next stage adds its
capacitance to it. The impedance is set by the post-amplifier's shunt-peaked
loads: 479 to 705 ohm, almost resistive, from 10 MHz to 1 GHz, highest near
1 to 1.4 GHz (at most 705 ohm, ss_hot) and falling beyond. The dampers
across the post-amplifier coils take out the resonance near 2.9 GHz that the
undamped loads showed (1189 to 1264 ohm there on commit 49ad329); at 2.9 GHz
the impedance now reads 461 to 597 ohm. From 10 MHz up the photocurrent
moves it by at most 3 ohm. Below 10 MHz, where the offset loop acts, it
rises a little (up to 764 ohm at 1 MHz, ss_hot, 500 uA).

.. figure:: plots/output_impedance.png
   :alt: Differential output impedance against frequency

   Magnitude and phase of the differential output impedance, outp to outn,
   with no load on the outputs, at the four corners, at 0 uA (solid) and
   500 uA (dashed). zout testbench, extracted, run H. Generated by
   doc/plot_datasheet.py.

Offset loop
~~~~~~~~~~~

The offset loop puts a high-pass corner on the transimpedance, the -3 dB
point under its 10 MHz value (low_cutoff testbench, 100 Hz to 20 MHz): 65
to 121 kHz with no light and 171 to 305 kHz at 500 uA, where the main sink's
transconductance is larger. The corner's time constant is 0.5 to 2.5 us, or
650 to 3100 symbols at 1.25 GBd. As with any AC coupling, a pattern whose
average drifts over that span moves its levels.

After a step of light from 0 to 500 uA (10 ns edge at 1 us, the model
testbench's step), the differential output jumps by 527 to 625 mV and comes
back to within 10 mV of its level before the step in 2.05 to 3.99 us (step
testbench). The model testbench's own step takes 2.01 to 3.93 us, within
1.5 % of the transistors' (the model_step row, `Model against
transistors`_).

.. figure:: plots/offset_loop.png
   :alt: Low-frequency transimpedance and settling after a step of light

   Top: transimpedance from 1 kHz to 20 MHz at 0 uA (solid) and 500 uA
   (dashed), with the -3 dB corner marked (low_cutoff testbench). Bottom:
   outp - outn, from its level before the step, after a step of photocurrent
   from 0 to 500 uA, on a scale that is linear within the 10 mV band and
   logarithmic beyond it. Solid: the transistors (step testbench). Dotted:
   the model, from model_step.raw of the model testbench's run at each
   corner. Extracted, run H. Generated by doc/plot_datasheet.py, which leaves
   the model out, with a printed note, when the model testbench's run is
   absent.

Swing against the average photocurrent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset loop takes the average photocurrent at the input, so the swing
for a given signal hardly depends on it. With 200 uA pp at 100 MHz (the thd
testbench at 100, 175, 325, 400 and 500 uA, and at 250 uA in run H's thd
run) the differential swing changes by at most 3 mV pp from 100 to 500 uA at
any corner, and THD by at most 0.5 dB (ss_hot, -48.1 to -47.6 dBc). Averages
under 100 uA were not run, because the sine's trough would take the
photocurrent below zero.

.. figure:: plots/swing.png
   :alt: Output swing and THD against the average photocurrent

   Differential swing over the last four periods (top) and THD (bottom) of a
   200 uA pp sine at 100 MHz against its average, at the four corners, with
   the thd row's limit. thd testbench, extracted, run H. Generated by
   doc/plot_datasheet.py.

Plots
-----

Every plot in this datasheet is generated by doc/plot_datasheet.py (``make
plots``) from the raw files of run H, the model testbench's runs and model
eyes included, except the linearity plot, which comes from the records of
run D. Each plot names its run in a line under it and in its PNG metadata.
None is drawn by hand.

.. figure:: plots/transimpedance.png
   :alt: Transimpedance against frequency, transistors and model

   Differential transimpedance, (outp - outn) over the photocurrent, at the
   four corners: the extracted front end at 0 uA (solid) and 500 uA (dashed)
   average photocurrent (ac testbench), and the behavioural model at 0 uA
   (dotted, the model testbench's own AC run), with the row's 60 dBohm and
   the specification's 750 MHz bandwidth limit marked. Run H. At ff_cold the
   model peaks 0.02 dB against the transistors' 0.03 dB.
   Generated by doc/plot_datasheet.py.

.. figure:: plots/noise.png
   :alt: Input-referred noise density

   Input-referred noise current density at tt and ss_hot with no
   photocurrent, from .noise over the noise row's sweep, dummy TIA included.
   noise_spectrum testbench, extracted, run H. Generated by
   doc/plot_datasheet.py.

.. figure:: plots/eye_tt.png
   :alt: PAM4 eye of the transistors at tt

   PAM4 eye of the whole front end on transistors at tt, 256-symbol de Bruijn
   pattern at 1.25 GBd, 200 uA pp around 250 uA, second repetition, folded
   over two UI around the best sampling phase as the eye row measures it.
   eye_tt testbench, extracted, run H. Generated by doc/plot_datasheet.py.

.. figure:: plots/eye_model.png
   :alt: PAM4 eye of the behavioural model at four corners, PRBS13Q

   PAM4 eye of the behavioural model at each corner, PRBS13Q (8191 symbols)
   at 1.25 GBd, 200 uA pp around 250 uA, folded over two UI around the
   sampling offset where the smallest eye opens widest. The colour counts
   the traces through each bin of 2.5 mV on a log scale, one scale for the
   four corners (colour bar). The record and its fold (model_eye_long.raw
   and eye.txt) come from run H, on the cards of its model testbench, and
   give run D's figures. The plot finds the record's four mean levels again
   from the fold before it draws, and the figures in the titles are computed
   from the same samples. Generated by doc/plot_datasheet.py.

.. figure:: plots/coils.png
   :alt: L and Q of both coils against frequency

   L of both coils at 27 C (top) and Q at 27 C (solid) and 100 C (dashed,
   bottom) against frequency, up to their self-resonance (dotted), with the
   coil_q row's limit of 8. At 1 GHz and 100 C Q is 7.20 (coil) and 7.16
   (coil_tia), under the 8 that the row asks at 27 C. coil testbench at
   27 and 100 C, generated subcircuits, run H. Generated by
   doc/plot_datasheet.py.

.. figure:: plots/linearity.png
   :alt: THD and gain compression against amplitude, model and transistors

   THD (top) and gain compression against 50 uA pp (bottom) of the
   differential output at 100 MHz. Lines: the behavioural model's sweep
   around 250 uA (solid, up to 500 uA pp) and 500 uA (dashed, up to
   1000 uA pp) from doc/records/model_linearity.csv, run D. Dots: the
   transistors at three points of the sweep at each corner (200 uA pp
   around 250 uA, 500 and 1000 uA pp around 500 uA), extracted, from
   doc/records/transistor_thd.csv of run D. Generated by
   doc/plot_datasheet.py.

Behavioural model
-----------------

model/rx_frontend.va models the whole front end as one Verilog-A module,
rx_frontend, with the pins of the transistor cell (vdd, vss, pd, pdr, outp
and outn). ``make build`` compiles it with OpenVAF into
build/model/rx_frontend.osdi. It is continuous-time and written with internal
nodes and ddt alone, so it runs in .op, .ac, .noise and transient analyses.
Each corner has its own card, which sets ``.param vdd`` and a ``.model
rx_model rx_frontend`` line with the parameters below. The cards of run A are
committed in model/cards (rx_model_tt.inc and so on, made by ``make
model-cards``), and benches/model_instance.sp uses the tt card as a user's
deck would (tests/test_model_deck.py runs it from a copy of the committed
files):

::

    .include ../model/cards/rx_model_tt.inc
    Vdd vdd 0 {vdd}
    Vpdk pdk 0 {vdd}
    Ipd pdk pd dc 250u ac 1
    Cpd pd pdk 150f
    Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
    Cop outp 0 100f
    Con outn 0 100f
    .control
    pre_osdi ../build/model/rx_frontend.osdi
    ac dec 40 1e6 20e9
    .endc

The photodiode and the load on each output stay outside the model, as they
do for the transistor cell, and pdr is tied to the photodiode's cathode. The
photodiode's capacitance is also an instance parameter, c_pd (150 fF by
default), which the noise term en·ω·(c_in + c_pd) uses, so a deck with
another photodiode sets both. c_out is the output node's own capacitance, so
the load on each pin (100 fF in every testbench) adds to it and moves the
model's bandwidth as it moves the transistors'. The parameters fall into
these groups:

==================  ==========================================  ==========================================
Group               Parameters                                  What they set
==================  ==========================================  ==========================================
Input               v_in, c_in, r_in, l_in, c_dummy             the level at pd, the front end's own
                                                                capacitance at pd, the R and L of the TIA
                                                                loop's input, and the dummy's capacitance
                                                                to pdr, whose current the TIA subtracts
Input, overload     v_floor, v_ceiling, r_f, i_clamp,           the input's static law past the loop's
                    r_clamp, i_turn, v_turn                     range: Rf's drop above the TIA's output
                                                                floor and below its ceiling, and the
                                                                input clamp taking over past i_clamp
TIA noise           in_white, en, c_pd                          a white input noise current, and a voltage
                                                                noise en that reaches the input as
                                                                en·ω·(c_in + c_pd)
TIA                 z_tia, f_tia, q_tia, fz_tia, fp_tia         input current to the tap difference: gain,
                                                                a pole pair with a zero, a real pole
TIA, large signal   i_bend_tia, k2_tia, f_hd, f_hd_top,         a tanh bend with an even-order term, whose
                    v_hi_tia, v_lo_tia, m_tia                   distortion rises as the loop gain falls by
                                                                (1 + s/ω_hd) / (1 + s/ω_hd_top), then a
                                                                clip of the swing on each side
Post-amplifier      gm, f_gm, v_bend_pa, k2_pa, i_hi, i_lo,     each side's drive, gm/2 of the tap
                    m_pa, r_load, c_out, r_pair                 difference with its own pole, bent and
                                                                clipped at the tail's limits, into R_L,
                                                                and the output node's own capacitance and
                                                                resistance
Coil                r_coil, l_coil, c_coil, r_shunt, r_damp     the post-amplifier coil's series r and L,
                                                                its capacitance and the loss in series
                                                                with that capacitance, and the damper
                                                                across the coil
Offset loop         f_int, a_int, loop_sign, f_gate, v_gate0,   the integrator (unity-gain frequency, DC
                    v_rail_lo, v_rail_hi, anti_windup, v_os     gain, sign), held hard between the OTA's
                                                                rails or at the anti-windup's top (with
                                                                its inputs held where anti_windup is 1),
                                                                the gate filter, the sink's gate at rest,
                                                                and the offset at which the loop settles
Main sink           vth_s, beta_s, r_s, n_s, i_top_s, m_top_s   the sink's current against its gate: a
                                                                square law under its source resistance,
                                                                smoothed through weak inversion, clipped
                                                                at its ceiling as it leaves saturation;
                                                                its transconductance follows the current
Sink noise          in_sink0, gamma_s, k_gate, a_gate           a white floor, channel noise 4kT·γ·g_s,
                                                                and the gate's noise (OTA and filter)
                                                                k_gate·g_s² / f^a_gate, g_s being the
                                                                sink's transconductance at its current
Outputs and supply  v_cm, i_dd                                  the output common mode and a fixed supply
                                                                current
==================  ==========================================  ==========================================

Every parameter comes from block runs at the corner on the same netlists as
the rows (tia_core extracted), made by the model testbench (pamtia/model.py,
decks in benches/model/):

- the offset loop alone, with its input held: its AC response, its sinks'
  drain and input admittances, .noise of the sinks at 0, 250 and 500 uA of
  average photocurrent, and a DC sweep from -100 uA to 2 mA that takes the
  sink from off to past its ceiling, where the OTA reaches its rails,
- the TIA with the post-amplifier's inputs as its load: AC, .noise, a static
  sweep of 600 uA each side of its operating point, and 200 uA pp around
  250 uA at 30, 100, 300 and 600 MHz for its harmonics,
- the post-amplifier driven through the TIA's output resistance: AC and a
  static sweep of 0.8 V each side, past the tail's limit,
- the coil alone.

No parameter is taken from the whole front end, which is run only for the
comparison below. pamtia/fit.py fits each block from 10 MHz to 1.5 times the
blocks' combined bandwidth, the static curves over the whole sweep (the TIA's
within 500 uA, the widest swing of the linearity sweep), and the rise of the
TIA's distortion from the output's HD2, with the post-amplifier's even term
beside it, leaning on 300 and 600 MHz. A fit that misses its block by more
than 25 % (5 % for a static curve or the sink's current, 3 dB for HD2 at 300
and 600 MHz) stops the testbench. The cards of run A are:

.. include:: records/model_cards.rst

fz_tia and f_gm lie beyond 100 GHz at every corner, so the TIA's zero and
the post-amplifier pair's pole play no part in the band.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench runs the model and the whole front end on the extracted
netlists with the same stimulus at each corner, and the model's rows judge
the difference. Every figure below is from run A. In AC, with no light:

=======  ===========  ===========  =========  =============  =============  ==========  ===========
Corner   Bandwidth,   Bandwidth,   Error (%)  Zt at 10 MHz,  Zt at 10 MHz,  Peaking,    Peaking,
         model (MHz)  transistors             model (dBohm)  transistors    model (dB)  transistors
                      (MHz)                                  (dBohm)                    (dB)
=======  ===========  ===========  =========  =============  =============  ==========  ===========
tt       1782         1779         0.17       65.40          65.38          0           0
ss_hot   1331         1330         0.10       66.66          66.65          0           0
ss_cold  1500         1503         0.22       66.31          66.29          0           0
ff_cold  2215         2211         0.15       63.93          63.91          0.02        0.03
=======  ===========  ===========  =========  =============  =============  ==========  ===========

Off the fitting point, each against its own row (model_step within 20 %,
model_thd_600 and model_thd_large within 3 dB, model_noise_light within
5 %):

=======  =================  =================  =================  ================  ==============
Corner   Step 0 to 500 uA,  THD, 200 uA pp at  THD, 1 mA pp at    Noise at 250 uA,  Noise at 0 uA,
         settling, model /  600 MHz around     100 MHz around     model /           model / noise
         transistors (us)   250 uA, model /    500 uA, model /    transistors (nA)  row (nA)
                            transistors (dBc)  transistors (dBc)
=======  =================  =================  =================  ================  ==============
tt       2.76 / 2.80        -44.7 / -43.8      -19.0 / -19.0      301.3 / 301.4     260.7 / 258.9
ss_hot   3.93 / 3.98        -35.0 / -34.9      -16.2 / -15.8      327.6 / 326.6     289.4 / 288.3
ss_cold  3.58 / 3.63        -37.5 / -37.4      -14.5 / -14.7      278.4 / 277.6     240.1 / 238.4
ff_cold  2.01 / 2.04        -49.0 / -49.0      -23.6 / -23.4      305.4 / 306.1     261.8 / 260.1
=======  =================  =================  =================  ================  ==============

The step is 0 to 500 uA of photocurrent at 1 us with a 10 ns edge, and the
settling time runs until the differential output stays within 10 mV of its
level before the step. THD is of the differential output, from the last four
periods of runs that start at the closed-loop operating point. Noise is
integrated from 1 MHz to 1 GHz. The worst errors are 1.5 % on the step (tt),
0.9 dB at 600 MHz (tt), 0.35 dB at 1 mA pp (ss_hot) and 0.29 % on the noise
under light (ss_hot). At 100 MHz and 200 uA pp around 250 uA, the thd row's
point, the model gives -49.2, -44.4, -43.4 and -52.5 dBc against the
transistors' -52.0, -48.0, -46.8 and -53.8 dBc: 1.3 to 3.6 dB pessimistic,
because the transistors' HD2 dips near 100 MHz, where the TIA's and the
post-amplifier's even terms cancel, and the model's one zero does not follow
the dip (design note "Model distortion fitted at the TIA's taps missed the
output at 600 MHz"). The model's 256-symbol eye gives RLM 0.986, 0.978,
0.970 and 0.993 and eye ratios 0.975, 0.965, 0.968 and 0.969 at tt, ss_hot,
ss_cold and ff_cold, where the transistors give 0.968 at tt (function_tt
row) and RLM 0.981 (run A's eye_tt run).

Through an overload, on the overload testbench's 2 mA burst (model_recover
within 20 %):

=======  =====================  ================  =====================  ====================
Corner   Recovery after a 2 mA  pd's peak in the  Sink's ceiling in the  Transistors run out,
         burst, model /         burst, model /    offset loop's block    overload record
         transistors (us)       transistors (V)   run (uA)               (uA)
=======  =====================  ================  =====================  ====================
tt       4.90 / 4.89            1.10 / 1.13       819                    808 to 830
ss_hot   7.03 / 7.02            1.19 / 1.21       822                    780 to 813
ss_cold  6.22 / 6.05            1.15 / 1.19       641                    624 to 635
ff_cold  3.64 / 3.60            1.03 / 1.07       978                    962 to 991
=======  =====================  ================  =====================  ====================

The model's integrator stops where the offset loop's block run puts the OTA
with the output's difference at its clip: at the anti-windup's top, which
the block run finds at every corner, with the OTA's inputs held together
(anti_windup = 1 in every card), and its sink stops at the ceiling that the
block run gives there. The transistors' whole front end runs out within
1.5 % of that ceiling (the overload record gives the sink's current at the
light's end, which grows a little with the burst). The model's pd
peaks 0.02 to 0.04 V below the transistors', from the input clamp's law
fitted on the TIA block's wide sweep.

Two planted faults move figures of the model, each in run A's faults check.
undamped_postamp_coils leaves the dampers out of the top level, a slip that
the block runs, which carry their own damper, do not see: the bandwidth
error reads 13.4 % at tt, 1.6 % at ss_hot, 4.1 % at ss_cold and 27.0 % at
ff_cold, and the model_bandwidth row fails. small_postamp_coils puts the
TIA's 1 nH coil on the post-amplifier loads at the top level: with the
dampers the bandwidth error reads only 4.5 % at tt, 4.8 % at ss_hot and
ss_cold and 3.0 % at ff_cold, under the row's 10 %, so the fault is no
longer caught and stands in signoff/pending as a listed miss (on commit
49ad329, before the dampers, it read 7.6 to 49.3 %). sink_at_pedestal gives
the model's sink its slope at the 30 uA pedestal over its whole range, the
first model's form:
its step does not settle within its 40 us run at any corner, 904 to 1859 %
off the transistors, and the model_step row fails.

Limits of the model
~~~~~~~~~~~~~~~~~~~

- The model has no supply path, so it shows no supply rejection. The dummy's
  capacitance to pdr cancels the cathode's ripple at pd exactly, where the
  transistors leave -35.4 dB at worst (`Supply rejection`_). Its
  post-amplifier coils have no supply end, so the outputs' common mode is
  not modelled either.
- The static curves hold within the sweeps of the block runs. Past about -460 uA
  at ss_hot the TIA's taps fold back, which the model does not follow
  (design note "The TIA's static curve folds back at ss_hot"), and the
  post-amplifier is clipped, not folded, beyond 0.8 V.
- The TIA's distortion rises with one zero and one pole. Near 100 MHz the
  model is pessimistic by up to 3.8 dB at 200 uA pp (above), and its HD3
  is the static curves' alone, without a rise of its own.
- The sink's gate noise, which falls past the 2.6 MHz gate filter, is a power
  law of fitted slope, because OpenVAF's noise through an internal node with
  ddt gives nothing in ngspice's .noise. Its integral holds within 2.2 to
  4.1 % of the block runs (fit_sink_noise_pct of run A).
- The input node follows a static law past the loop's range (Rf's drop and
  the clamp, fitted on the TIA block's wide sweep), but its small-signal
  input is a linear r_in and l_in. The photodiode and its junction stay in
  the deck, outside the model, as they stay outside the transistor cell.
- Noise sources act in .noise only. A transient run of the model, like the
  eyes here, is noiseless.
- The supply current is fixed, and vdd in the card only sets the deck's
  supply. The model has no dependence on supply or temperature within a
  card.
- Mismatch is not modelled. v_os is the loop's residual offset without
  mismatch.

What was not checked
--------------------

- The model was set beside the transistors in AC with no light, in noise
  at 0 and 250 uA, in THD at 100 MHz (200 uA pp) and 600 MHz (200 uA pp)
  around 250 uA and at 100 MHz (1 mA pp) around 500 uA, and in its settling
  after a 0 to 500 uA step, and through a 2 mA burst (`Model against
  transistors`_). Photodiodes other than 150 fF, the 500 to 0 uA step and
  bursts other than 2 mA were not compared with the transistors.
- The level-mismatch ratio is computed from the formula of IEEE 802.3bs,
  clause 120D.3.1.2, as recalled, without reading the standard:
  RLM = min(3·ES1, 3·ES2, 2 - 3·ES1, 2 - 3·ES2), with ES1 = (V1 - Vmid) /
  (V0 - Vmid), ES2 = (V2 - Vmid) / (V3 - Vmid) and Vmid = (V0 + V3) / 2, from
  the mean of each level at the sampling offset. The rlm row judges it on the
  model. The transistors' eye testbench prints it too (0.980 at tt, run H).
- The long PRBS13Q eye and the linearity sweep were run on the model. On
  transistors THD was simulated at three points of the sweep at each corner
  (run D), and there is no transistor sweep of gain compression.
- The coils are not drawn. Their inductance is not extracted (Magic extracts
  none) and comes from the current-sheet expression and the pi model, with
  no field solver. Their coupling to each other and to the core is not
  modelled.
- Without the poly shield, the coil model would rest on a substrate
  resistivity of 10 ohm cm and a current depth of 100 um, both assumed,
  because the PDK gives neither. The shield takes the substrate out of Q, but
  the shield's own strips are modelled, not drawn.
- The offset loop, the bias block and the dampers have no layout, so they
  are simulated from their netlists with wire-load estimates, and their
  area is not known.
- The overload testbench's photodiode junction is a diode of our choosing
  (saturation current 1e-14 A, ideality 1, 5 ohm in series, no
  capacitance of its own), not a measured photodiode; the 1.5 V row holds
  it under the cathode node, where it does not conduct.
- Wire resistance was not simulated, because the extraction holds
  capacitance only: no drop on the ground or supply lines, and no series
  resistance in the input, feedback or output wiring.
- signoff's own table marks every row "schematic" (see `Runs`_). The
  sources here were set from the netlists that signoff reports it simulated.
- THD on the schematic (run G) uses the first cut's wire-load estimates for
  tia_core as they stood before the core was drawn. They were not set again
  from the drawn floor plan, whose extraction puts about 56 fF in all on
  each TIA output (7 fF of it to vss) against the estimate's 10 fF. Of the
  rows, only transimpedance, bandwidth, peaking, noise and THD were run on
  the schematic.
- The PAM4 eyes are noiseless and carry no jitter, on transistors and on the
  model. The 256-symbol eye on transistors runs at tt alone, the 64-symbol
  eye at every corner.
- The photodiode's shot noise is not in any eye, since the eyes carry no
  noise at all. At the eyes' 250 uA average it is 8.9 pA/√Hz, or 283 nA
  from 1 MHz to 1 GHz, on top of the front end's own noise.
- Noise was computed from .noise at 0 and 500 uA of average photocurrent.
  The photocurrent's own shot noise is not included.
- The ac testbench starts at 1 MHz, so no row holds the response below it.
  The offset loop's low-frequency corner comes from the low_cutoff testbench
  of run H (`Curves for integration`_), which has no row. The
  supply-rejection testbenches run from 10 kHz to 5 GHz.
- Supply rejection and the cathode path were simulated with AC analyses
  only: no large ripple in transient, and no ripple on vss.
- Mismatch was run with 30 samples at tt in CI, for the offset and the
  supply rejection, and with 300 samples at tt, ss_hot and ff_cold outside
  it for the offset (worst 4.57 mV, "Corner runs outside CI"). ss_cold has
  no mismatch run.
- The supply extremes are reached only as the locked corners pair them with
  process (ss at 1.62 V, ff at 1.98 V) and at the crossings (ff at 1.62 V).
  ss at 1.98 V was not run.
- The error budget (``make budget``) is set beside the benches at tt and
  ss_hot only, from the record of ``make budget-record`` on commit a8bdf08,
  before the second version's integrator and wire loads.
- Antenna rules were not checked: signoff's DRC leaves antennas out, and no
  other antenna check was run on the core.
- The sf and fs corners (one transistor type slow, the other fast) were not
  run, in CI or outside it.
- No ESD protection is drawn or simulated at any pin, so its capacitance at
  pd and at the outputs is in no figure.
