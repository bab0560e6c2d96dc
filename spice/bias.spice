* Beta-multiplier bias with start-up and current outputs
* Junction estimate for every device: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)
.subckt bias vdd vss ibc ipa iota iped

* NMOS pair, 4:1 with the source resistor, 10 uA a branch
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* source resistor, 2 um wide to keep the head share and mismatch small
XR rs vss vss sky130_fd_pr__res_high_po w=2 l=54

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

.ends bias
