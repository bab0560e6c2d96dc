* Offset-loop integrator OTA: folded-cascode first stage, NMOS Miller output stage
* Junction estimate for every device: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)
.subckt ota vdd vss inp inn out ibias

* The output driver is an NMOS with a PMOS current-source load, so above the
* dominant pole the Miller capacitor ties out to a node referenced to vss and
* the output no longer follows vdd. The fold lets the NMOS pair keep the
* post-amplifier's 1.25 to 1.65 V common mode with the first stage's output
* near vss.

* bias diode, takes 10 uA from the bias block
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail, 2x the diode
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair, 40 um2 each for offset, regular vt keeps the tail out of triode at 1.25 V
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* PMOS references, 10 uA each from copies of the diode
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* current-source diode, the unit of the fold sources and the output load, long
* and wide for a low VDSAT and a high output resistance in its copies
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* cascode-gate diode, narrow so that its VSG leaves the fold sources their
* VDSAT, and 4 um wide so that XMB2 keeps its own at ss, 100 C and low-resistance
* poly, where the bias runs 1.5 times its current (3 um left it 22 mV, design
* note on the cascode-gate reference)
XMPC vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sources, 20 uA each, half to the pair and half down the cascodes
XMP1 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
XMP2 x2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
* fold cascodes
XMC1 y1 vbc x1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMC2 y2 vbc x2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* mirror at the bottom of the fold, 16 um2 for matching, wide enough that y2
* leaves the cascodes their VDSAT at ss and 100 C
XMN3 y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN4 y1 y2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Output driver, 25 uA near weak inversion. Above the dominant pole out sees
* 1/gm6 against the load's gds, so gm6 sets the supply rejection there.
XM6 out y1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* Output load, 2.5x the diode, its gate filtered to vdd. The bias current moves
* about 10 %/V with vdd, which the load would turn into ripple at out above the
* loop's band; above 160 kHz the filter holds the load's VSG instead.
XRF1 vbp rf vss sky130_fd_pr__res_high_po_0p35 l=250
XRF2 rf vbpf vss sky130_fd_pr__res_high_po_0p35 l=250
XCF1 vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCF2 vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XM7 out vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6

* Miller capacitor, two 29 um units (3.4 pF) for 5 to 10 MHz over corners
XCC1 cz out sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCC2 cz out sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
* nulling resistor, about 2.3 kohm against 1/gm6, so the zero is in the left half plane
XRZ y1 cz vss sky130_fd_pr__res_high_po_0p69 l=3.83

* Wire load estimates, met1 at about 0.08 fF/um in a block of about 60 by 40 um
* gate lines across the diode's copies
Cw_ibias ibias vss 6f
Cw_vbp vbp vss 8f
Cw_vbc vbc vss 3f
Cw_vbpf vbpf vss 3f
* fold and mirror nodes, about 30 um each
Cw_x1 x1 vss 3f
Cw_x2 x2 vss 3f
Cw_y1 y1 vss 3f
Cw_y2 y2 vss 3f
Cw_tail tail vss 3f
* output and the Miller plate, about 60 um
Cw_out out vss 5f
Cw_cz cz vss 4f

.ends ota
