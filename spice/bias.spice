* Beta-multiplier bias with start-up and current outputs
* Junction estimate for every device: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)
.subckt bias vdd vss ibc ipa iota iped

* NMOS pair, 4:1 with the source resistor, 10 uA a branch
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* source resistor, two 2.85 um generator stripes in series, 8.97 kohm at tt
* like the 2 um by 54 um stripe before, with twice its area for mismatch
XR1 rs rm vss sky130_fd_pr__res_high_po_2p85 l=38.1
XR2 rm vss vss sky130_fd_pr__res_high_po_2p85 l=38.1

* PMOS mirror, same unit as every output for matching
* 8 um a finger keeps VDSAT near 0.28 V when the current rises 1.5 times at
* hot, low-resistance corners, so ibc and iped keep their headroom.
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* start-up pull-up on st, under 1 uA at every corner
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls st down once ng nears its running level, regular vt so that it stays off
* at the ng that the start-up current alone sets and the start-up is not throttled
XMS2 st ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* start-up device, pulls pg down into ng while st is high
XMS3 pg st ng vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current outputs, 4 um long for output resistance and supply rejection
XMO1 ibc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
XMO2 ipa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4
XMO3 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMO4 iped pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92

* wire load estimates, removed once the block is drawn
* Lengths from a plan of nine 70 um PMOS rows of 16 fingers above the NMOS,
* start-up and resistor rows. Kit figures: met1 0.09 fF/um, met2 0.08 fF/um,
* and the generator cells' own gate heads (1.8 fF a PMOS finger of 4 um length).
* 144 gate heads and 620 um of met1 strap over the PMOS rows
Cw_pg pg vss 300f
* gate heads of XMN1, XMN2 and XMS2 (18 fF), 50 um of met1, 40 um of met2 from XMP1
Cw_ng ng vss 25f
* 15 um of met1 and the gate head of XMS3
Cw_st st vss 2f
* XMN2 source strap, 35 um of met1, 10 um on to the resistor head (1.2 fF)
Cw_rs rs vss 5f
* two resistor heads and 8 um of met1 between the stripes
Cw_rm rm vss 3f
* one 70 um row of met1 drain strap and 30 um of met2 to the edge
Cw_ibc ibc vss 9f
* drain straps of five rows, 350 um of met1, and 40 um of met2
Cw_ipa ipa vss 35f
* half-row drain strap, 35 um of met1, and 40 um of met2 to the edge
Cw_iota iota vss 6f
* one and a half rows of drain strap, 105 um of met1, and 30 um of met2
Cw_iped iped vss 12f

.ends bias
