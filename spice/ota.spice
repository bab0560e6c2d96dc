* Offset-loop integrator OTA, two-stage Miller
* Junction estimate for every device: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)
.subckt ota vdd vss inp inn out ibias

* bias diode, takes 10 uA from the bias block
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail, 2x the diode
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair, 40 um2 each for offset, regular vt keeps the tail and pair out of triode at 1.75 V
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* mirror load, lvt for headroom, 2 um long to keep its gm well below the pair
XM3 x1 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM4 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* second stage, 100 uA, short for a high second pole
XM6 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* second-stage sink, 10x the diode
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* Miller capacitor, about 3.4 pF for 5.5 to 9.8 MHz over corners and bias spread
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=41 l=41
* nulling resistor, about 2.3 kohm against 1/gm6 near 1.1 kohm, so the zero is in the left half plane
XRZ x1 cz vss sky130_fd_pr__res_high_po w=1 l=6

.ends ota
