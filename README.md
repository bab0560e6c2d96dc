# pamlinktia: shunt-peaked optical receiver front end for 2.5 Gb/s PAM4 on SKY130

pamlinktia turns the photocurrent of an on-die photodiode into a differential
voltage for a 2.5 Gb/s PAM4 receiver (1.25 GBd). A cascoded common-source TIA
with shunt feedback converts the current, and an identical dummy TIA with
150 fF on its input gives the pseudo-differential reference. The dummy's
150 fF returns to its own pin, pdr, which the integrator ties to the
photodiode's cathode node, so ripple on that node reaches both inputs alike.
A degenerated differential post-amplifier with shunt-peaked loads amplifies
the difference, and a 33 ohm damper across each of its coils holds the
loads' resonance near 2.8 GHz under a Q of 1, so supply ripple there does not
reach the outputs. An offset loop senses the post-amplifier outputs and sinks
the average photocurrent at the TIA input. Its integrator is a folded-cascode
OTA with an NMOS output stage, so the sink's gate drive is referenced to vss
and does not follow vdd. Past the loop's range a diode-connected lvt NMOS
across each feedback resistor clamps the TIA input, and an anti-windup holds
the integrator near the top of the sink's range, so the front end
recovers from a burst of light as from an ordinary step. A beta-multiplier
reference with start-up biases every block. The four peaking coils (two 5 nH coils on the post-amplifier
loads and two 1 nH coils on the TIA loads) sit outside the drawn core as
SPICE subcircuits written by our coil generator from the planar-spiral
physical model. The supply is 1.62 to 1.98 V over 0 to 100 C.

```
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
```

## Results

The core (TIA, dummy TIA, cascode replica, post-amplifier and the input
clamps) is drawn, and every row of the front end is judged with tia_core
simulated from its capacitance-only extraction, and the offset loop, the bias
block, the coils' dampers and the coils from their SPICE netlists with
wire-load estimates. The figures come from `signoff run signoff/tia.toml` on
commit 78779ab, which ended in SIGNOFF OPEN: every row met, and five of the
six planted faults caught, the sixth listed in signoff/pending (see "Open
items"; run A of the [datasheet](doc/datasheet.rst)). The core's own
bandwidth comes from `signoff run signoff/core.toml` on the same commit
(SIGNOFF PASS, run B). The corners are tt (1.8 V, 27 C), ss_hot (1.62 V,
100 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C), with the resistor
and capacitor corners following the transistors, and the rows hold at 0 and
500 uA of average photocurrent, unless the row names its own condition. Each
figure is the worst over every corner and condition, and "Where" names where
it fell. The model's rows compare the behavioural model, with its parameters
from block runs on the extracted core, with the extracted transistors.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| Transimpedance at 10 MHz | at least 60 dBohm | 63.9 dBohm | ff_cold, 0 uA |
| Bandwidth (-3 dB) | at least 750 MHz | 1325 MHz | ss_hot, 500 uA |
| In-band peaking | at most 2 dB | 0.03 dB | ff_cold, 0 uA |
| Input noise, 1 MHz to 1 GHz, at 0 and 500 uA | at most 400 nA | 333.7 nA | ss_hot, 500 uA |
| THD, 200 uA pp at 100 MHz around 250 uA | at most -30 dBc | -46.8 dBc | ss_cold |
| Output offset, worst of 30 mismatch samples | at most 10 mV | 4.2 mV | tt, 0 uA |
| Offset loop phase margin | at least 60 deg | 81.5 deg | ss_cold, 500 uA |
| Power at tt, no light | at most 19 mW | 11.6 mW | tt |
| PAM4 eye, 256 symbols (function_tt) | at least 0.5 | 0.968 | tt |
| PAM4 eye, 64 symbols (function) | at least 0.5 | 0.961 | ss_hot |
| TIA and dummy TIA phase margin | at least 45 deg | 79.6 deg | ss_cold |
| OTA phase margin, in place | at least 60 deg | 80.0 deg | ss_cold, 500 uA |
| Start-up at 250 uA (ramp, and release from zero bias current) | at most 50 us | 11.3 us | ss_cold |
| Coil Q at 1 GHz, each coil | at least 8 | 8.52 | tt, coil_tia (generated subcircuit, no layout) |
| Supply rejection, 10 kHz to 5 GHz (own row) | at most -30 dB | -34.1 dB | ss_hot, 0 uA |
| Supply rejection, 30 mismatch samples (own row) | at most -25 dB | -34.5 dB | tt, 500 uA |
| Cathode path, 10 kHz to 5 GHz (own row) | at most -30 dB | -35.4 dB | ss_cold, 0 uA |
| pd's peak in a 2 mA burst held 10 us (own row) | at most 1.5 V | 1.21 V | ss_hot |
| Recovery after that burst, to within 10 mV (own row) | at most 8 us | 7.02 us | ss_hot |
| Rise past the 1 dB edge (own row) | at most 1 dB | 0 dB | every corner |
| Smallest VDS - VDSAT (own row) | at least 50 mV | 119 mV | ss_hot |
| Core bandwidth, core alone (own row, run B) | at least 750 MHz | 1509 MHz | ss_hot |
| Bandwidth, stretch | at least 1000 MHz | 1325 MHz | ss_hot, 500 uA |
| Model bandwidth error against the transistors | at most 10 % | 0.22 % | ss_cold |
| Model transimpedance error (own row) | at most 0.5 dB | 0.02 dB | ff_cold |
| Model peaking error (own row) | at most 0.5 dB | 0.01 dB | ff_cold |
| Model step settling error, 0 to 500 uA (own row) | at most 20 % | 1.5 % | tt |
| Model THD error, 200 uA pp at 600 MHz (own row) | at most 3 dB | 0.90 dB | tt |
| Model THD error, 1 mA pp at 100 MHz (own row) | at most 3 dB | 0.35 dB | ss_hot |
| Model noise error at 250 uA (own row) | at most 5 % | 0.29 % | ss_hot |
| Model recovery error after a 2 mA burst (own row) | at most 20 % | 2.8 % | ss_cold |
| Level-mismatch ratio of the model's PAM4 eye, stretch | at least 0.95 | 0.970 | ss_cold |

In the dark, start-up takes longer, because only the pedestal's error drives
the integrator up from vss. The start-up row does not cover that case.

Supply rejection is the differential output per volt of vdd, with the
photodiode's cathode and pdr on their own quiet node; the cathode path is
the differential output per volt of the cathode node and pdr driven
together, with the photodiode modelled by a MIM that follows the kit's
capacitor corner as the dummy's does. Both sweep from 10 kHz to 5 GHz, past
the post-amplifier loads' resonance near 2.8 GHz, which the dampers hold
down: the outputs' common mode is at most -0.50 dB per volt of vdd, at
10 kHz (run A's psrr runs). A photodiode of fixed capacitance 15 % above or
below the dummy's MIM moves a PAM4 level by 1 % with 3.6 mV of ripple on the
cathode node (ff_cold, 500 uA, 10 kHz to 5 GHz; run F of the datasheet); the
datasheet gives this as the cathode node's allowed ripple.

The overload rows send a 2 mA burst, four times the largest average, into a
photodiode modelled with its junction. pd peaks at 1.07 to 1.21 V and the
output returns within 10 mV of its offset 3.60 to 7.02 us after the light
ends. `make overload` on the same commit repeats it at 1, 2, 3 and 5 mA:
the offset loop runs out where its sink carries 624 uA (ss_cold) to 991 uA
(ff_cold), the clamps take the rest, pd stays under 1.5 V up to 3 mA and
reaches 1.89 V at 5 mA (ss_hot), and the recovery does not depend on the
burst.

THD, which the specification asks for on the schematic, reads -47.0 dBc at
worst there (ss_cold), against the -46.8 dBc extracted in the table above.
tia_core's netlist is the drawn core's LVS source and holds no wire-load
estimates, so `make schematic-rows` builds a copy with the first cut's eight
estimates (spice/tia_core_wires.inc) put back inside the subcircuit and runs
`signoff sim benches/records/schematic_rows.toml ac noise thd --schematic
--corner tt,ss_hot,ss_cold,ff_cold -j 1` on it. On commit 78779ab every row
that it ran was met, the worst figures being 63.9 dBohm (ff_cold, 0 uA),
1407 MHz (ss_hot, 500 uA), 0.05 dB of peaking (ff_cold, 0 uA), 330.8 nA
(ss_hot, 500 uA) and -47.0 dBc (ss_cold), recorded in
doc/records/schematic_rows.rst.

signoff's own table (build/signoff/tia/spec/table.md) labels every row of
signoff/tia.toml "met on the schematic", and its values.csv gives
"schematic" as the netlist, although the same run notes that only coil_tia,
coil, coil_damper, dcoc and bias were simulated without a layout, and the run folders'
cells.spice holds the flat extraction of tia_core. The column above follows
the netlist that was simulated.

## Quick start

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, OpenVAF
and the sign-off tool `signoff` (see "Build and test"), and the Python
packages of requirements.txt:

```
make          # build the coils, patterns, model and core GDS, then sign off both configurations
make test     # pytest, the same build and sign-off, and the pending list
```

On commit 470a36a, on 2 cores, in a clean clone with an empty HOME, CI
(.ci/run, which calls `make test`) took 897 s, 44 s of it pytest's 330 tests,
and ended in SIGNOFF PASS for core and tia. Most of the rest is the tia
configuration's rows (340 s) and its planted faults (495 s), each of which
reruns its row at every corner; the model bench runs the transistors beside
the model at each corner.

## Pins

The cell to instantiate is rx_frontend in spice/rx_frontend.spice.

| Pin | Direction | Function | Connect to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the receiver's analog supply |
| vss | ground | ground and the core's only substrate tap | ground |
| pd | input | photocurrent, flowing into pd | the photodiode's anode; its cathode on the cathode node |
| pdr | input | return of the dummy TIA's 150 fF | the photodiode's cathode node, by the integrator |
| outp | output | differential output, rises against outn with more light | the next stage, about 100 fF |
| outn | output | differential output | the next stage, about 100 fF |

pdr carries no DC current. Tie it to the same node as the photodiode's
cathode, next to the photodiode, so that the ripple of that node reaches pd
and ref alike: with pdr on vss instead, the cathode path reads +6.2 to
+7.3 dB instead of -35.4 dB at worst (the planted fault dummy_load_to_vss in
run A's faults check).

## Instance deck

benches/instance.sp is a deck that a user copies. It runs from benches/ of a
clean clone with `ngspice -b instance.sp`, with `PDK_ROOT` set and a
.spiceinit beside it that holds `set ngbehavior=hsa` and `set
num_threads=1`; tests/test_instance_deck.py runs it so in a copy.

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_frontend.spice
.temp 27

* supply
Vdd vdd 0 1.8

* photodiode, 150 fF between its cathode and pd, light flows into pd
Vpdk pdk 0 1.8
Ipd pdk pd dc 0 ac 1
Cpd pd pdk 150f

* pdr on the cathode node
Xfe vdd 0 pd pdk outp outn rx_frontend

* next-stage load
Cop outp 0 100f
Con outn 0 100f

.control
op
let cm_v = (v(outp) + v(outn))/2
print cm_v
ac lin 1 10e6 10e6
let zt_dbohm = db(v(outp) - v(outn))
print zt_dbohm
.endc
.end
```

Include the kit's combined library (libs.tech/combined), which the sign-off
runs use: an instance tried with libs.tech/ngspice's library stopped with
"could not find a valid modelname" on the lvt devices. On commit 3bb9224 it
printed an output common mode of 1.471 V and 65.38 dBohm at 10 MHz. Without
`ngbehavior=hsa` ngspice reads the kit's models its own way, and the common
mode moves by about 20 mV and the transimpedance by 0.08 dB.

## Blocks

| Cell | File | Ports |
|---|---|---|
| rx_frontend | spice/rx_frontend.spice | vdd vss pd pdr outp outn |
| rx_open | spice/rx_frontend.spice | vdd vss pd pdr sink fb ref fbr ota int outp outn |
| tia_core | spice/tia_core.spice | vdd vss in fb ref fbr pdr outp outn lm lr lp ln ibc ipa |
| tia | spice/tia.spice | vdd vss in fb out tap l vbc |
| postamp | spice/postamp.spice | vdd vss inp inn outp outn lp ln ipa |
| dcoc | spice/dcoc.spice | vdd vss outp outn ota int sink ref iota iped |
| ota | spice/ota.spice | vdd vss inp inn out ibias |
| bias | spice/bias.spice | vdd vss ibc ipa iota iped |
| coil | spice/coil.spice (generated by pamtia/coil.py) | p1 p2 sub |
| coil_tia | spice/coil_tia.spice (generated by pamtia/coil.py) | p1 p2 sub |
| coil_damper | spice/coil_damper.spice | vdd vss lp ln |

rx_open carries the loop-break points that the stability benches open with
Tian's probe: the offset loop at (sink, pd), the TIA loops at (fb, pd) and
(fbr, ref), and the OTA's own loop at (ota, int). rx_frontend ties each pair.
The bias block sources 20 uA into ibc (the cascode-gate replica in
tia_core), 100 uA into ipa (mirrored ten times into each post-amplifier
tail), 10 uA into iota (the OTA) and 30 uA into iped (the pedestal sink).

coil_damper puts 33 ohm (six 200 ohm stripes of high-resistance poly)
across each post-amplifier coil, from vdd to lp and to ln. At the loads'
resonance near 2.8 GHz the coil is about 88 ohm, so the damper holds the
resonance's Q under 1; it carries only the coil's own DC drop of about 3 mV.

Each tia has a clamp across its Rf, a diode-connected lvt NMOS from fb (the
input side) to out, off while out sits above the input. The clamp needs the
TIA biased. Light present while the supply comes up lifts pd to about a
junction drop above the cathode node, over the 1.8 V devices' rating, until
the bias starts. dcoc's anti-windup
compares a 1/16 replica of the main sink, gated from int, with 45 uA; as the
sink nears the top of its range the replica's drain falls and turns on a
small pull-down on the integrator's non-inverting input, so the OTA holds int
there with its inputs together instead of winding up to its rail.

dcoc holds one driven sink at pd and a fixed, filtered 30 uA pedestal at
ref, with a switched-off copy of each on the other input so that pd and ref
carry the same drain capacitance. The sink's gate, seen from vdd, stays
46.2 to 50.7 dB down from 10 kHz to 300 MHz at 30 and 530 uA of sink current
at the four corners (block bench blk_dcoc_supply, `signoff sim
signoff/tia.toml blk_dcoc_supply --corner tt,ss_hot,ss_cold,ff_cold --at
isink=30u,530u` on commit 363854a). The blocks that are not drawn (dcoc, ota,
bias and coil_damper) carry wire-load estimates with their reasons, every capacitor in
MIM units of at most 30 by 30 um and every resistor at a width that the
kit's generators draw (tests/test_drawable_sizes.py).

## Drawn core

tia_core is drawn by layout/tia_core.tcl, a Magic script that places the
kit's device generators and wires them by explicit paths. `make layout`
writes build/gds/tia_core.gds, and doc/plot_layout.py (`make picture`)
draws the picture below.

![tia_core layout](doc/tia_core_layout.png)

The input devices of both TIAs sit in common centroid in halves of 17
fingers (main, dummy, dummy, main), with their cascodes above, the TIA
resistors mirrored left and right, and the post-amplifier pair again in
common centroid between its degeneration stripes. in and ref are tapped
alike and joined on mirrored, vss-shielded met4 lanes. The dummy's MIM
(8.30 um, 143 fF, with about 7 fF of wiring from ref to pdr) returns to the
pdr pin on the bottom edge. Each TIA's input clamp is drawn above its Cf,
mirrored between main and dummy. The post-amplifier's wiring keeps each
output beside its own gate's runs, so that each pair of the outputs'
couplings to the two taps is within 0.3 fF (0.17 and 0.05 fF apart; design
note "Core: the outputs' coupling to the taps balanced, and the input clamps
drawn"). Run B gave DRC clean in the kit's KLayout deck and in Magic's full
rules, LVS matched (32 devices, 15 ports), 542 fF of extracted wiring
capacitance, an area of 5973 um², the planted fault unjoined_input_halves
caught by LVS, and the core's own bandwidth (bench core_ac: the core with
its four coils and the dampers, 150 fF at the input, 100 fF on each output)
of 1991 MHz at tt, 1509 MHz at ss_hot, 1708 MHz at ss_cold and 2395 MHz at
ff_cold.

## Behavioural model

model/rx_frontend.va is a Verilog-A model of rx_frontend with the same pins,
compiled by OpenVAF into build/model/rx_frontend.osdi by `make build`. It is
continuous-time, written with internal nodes and ddt alone, and every
parameter comes from block runs at the corner in the command bench `model`
(pamtia/model.py, decks in benches/model/). Its offset loop has the sink's
current against its gate voltage with its ceiling and the OTA's rails, its
TIA bends and clips with a distortion that rises as the loop gain falls, and
its sinks' noise follows their current. Its integrator is held hard at the
OTA's rails as the offset loop's block run finds them at the corner, or at
the anti-windup's top, and its input follows the clamp's law under overload;
the post-amplifier coils carry their damper (r_damp). Each card runs at its
corner's temperature and says so. Its own rows hold it to the transistors
off its fitting point: the settling after a light step, THD at 600 MHz and
at 1 mA pp, the noise at 250 uA and the recovery after a 2 mA burst. The cards of run A are in
model/cards, one a corner, and benches/model_instance.sp is a deck that uses
one (`cd benches && ngspice -b model_instance.sp` after `make build`).

The model has no supply path, so it shows no supply rejection. Its noise
sources act in .noise only: a transient run of the model, such as its eyes,
is noiseless. The datasheet ("Behavioural model") gives its parameters, its
comparison with the transistors and its limits. "Long records on the
behavioural model" (doc folder) describes its long records (`make
model-records`): a PRBS13Q eye of 8191 symbols and a linearity sweep at each
corner, with three transistor points of the sweep beside it.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the two generated coils |
| layout/ | the Magic script that draws tia_core |
| model/ | the behavioural model's Verilog-A source, and its generated cards at each corner in model/cards |
| benches/ | ngspice testbenches of the sign-off rows, the instance decks of the transistor cell and of the model, and the generated PAM4 patterns |
| benches/blocks/ | block benches used while designing and for the review's cases |
| benches/model/ | the model bench's block decks |
| benches/records/ | configuration, benches and scripts of the runs outside CI, of the budget's record, of the photodiode range and of the model's long records |
| pamtia/ | error budget, coil generator, PAM4 patterns, raw-file reader, measurements, the datasheet curves' figures, noise split, the model's fits and bench, the photodiode-range table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest known-answer tests, their inputs in tests/cases, planted faults |
| doc/ | datasheet and its plots, design review table, design failure notes, records of the runs outside CI and of the budget's benches, layout picture, and the scripts of the pictures |

## Build and test

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Magic 8.3
(the core's layout), OpenVAF (the behavioural model), a Python with the
klayout module in `$PYTHON_EXE` (the layout picture) and the sign-off tool
`signoff`, which runs every bench at every corner, checks the drawn core's
DRC and LVS, and holds each figure to the specification. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, signoff/pending. The
Python packages are in requirements.txt.

The test command is

```
make test
```

which runs pytest, rebuilds the generated coils and PAM4 patterns, the
compiled model and the core's GDS into build/, runs `signoff run
signoff/core.toml` and `signoff run signoff/tia.toml` whole and prints the
pending list. The sign-off includes the planted faults under tests/faults,
each of which must make its row fail; one that no longer does stands in the
pending list as a listed miss, and the run then ends in SIGNOFF OPEN.

Single benches are run while designing with, for example, `signoff sim
signoff/tia.toml ac --corner ss_hot`. Longer runs are make targets whose
results are recorded in doc/records/ with the commit and commands that made
them:

| Target | What it runs |
|---|---|
| `make records` | the corner runs outside CI (`make crossings`, `make mismatch`, `make overload`), described in "Corner runs outside CI" |
| `make pd-range` | bandwidth, peaking and noise for photodiodes of 100 to 350 fF behind 0 and 100 ohm, at tt and ss_hot (datasheet, "Photodiode range") |
| `make schematic-rows` | transimpedance, bandwidth, peaking, noise and THD on tia_core's schematic with its wire-load estimates put back, at the four corners (datasheet, "Rows on the schematic") |
| `make datasheet-runs`, `make plots` | the benches behind the datasheet's plots and pin levels, and the plots in doc/plots/ |
| `make model-records`, `make model-cards` | the model's long records, and the table of its cards |
| `make budget`, `make budget-record` | the error budget beside the benches' figures |

## Open items

Every locked and own row is met at every corner in run A and run B, both
stretch rows are met, and every own row is met at the corner crossings
(`make crossings` on commit 78779ab, "Corner runs outside CI"). Six of the
seven planted faults (five in run A, one in run B) are caught. The pending
list, signoff/pending, holds the seventh, small_postamp_coils, as a listed
miss: it puts the TIA's 1 nH coils on the post-amplifier loads, and with the
33 ohm dampers across those loads the bandwidth moves only 3.0 to 4.8 % from
the model's, under the model_bandwidth row's 10 %. The fault
undamped_postamp_coils, the dampers left out, is caught by the same row
(27.0 % at ff_cold).

It also holds the parts not built yet: the offset loop, the bias block and
the dampers have no layout (they are simulated from their netlists with
estimated wire loads), the core's redraw for its ground current, coil pins,
feedback pins and input wiring is not done, and the differential front end
with a center-tapped three-port coil, the specification's later version, is
not built.

Outside the specification's range, the offset loop runs out between 624 uA
(ss_cold) and 991 uA (ff_cold) of photocurrent; past that the input clamps
hold pd, under 1.5 V up to 3 mA and at 1.89 V at worst for 5 mA (`make
overload` on commit 78779ab).

The front end has no logic, so there is no logic bench and no OpenROAD flow.
