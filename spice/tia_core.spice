* Drawn core: TIA, dummy TIA, cascode replica and post-amplifier
* Junction estimates on every MOSFET: ad = as = 0.29*W, pd = ps = W + 0.58*nf (um).
.include tia.spice
.include postamp.spice

.subckt tia_core vdd vss in fb ref fbr pdr outp outn lm lr lp ln ibc ipa

* main TIA and its dummy, the pseudo-differential reference
Xmain vdd vss in fb out_m tap_m lm ibc tia
Xdummy vdd vss ref fbr out_r tap_r lr ibc tia

* dummy input load, 142.8 fF at tt, which with the 6.8 fF between its layout
* wiring and pdr makes the photodiode's 150 fF (149.65 fF for the cathode
* bench's 8.5 um MIM photodiode)
* It returns to pdr, which the integrator ties to the photodiode's cathode, so
* cathode ripple reaches in and ref as the same displacement current.
XCdum ref pdr sky130_fd_pr__cap_mim_m3_1 w=8.30 l=8.30

* cascode replica, 20 uA: ibc (the cascode gate) sits 0.3 V above VGS2 so that M1 keeps its VDS
XM2r ibc ibc rep vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=2.2 ps=2.2
* 15 kohm in two series stripes of a generator width
XRrep1 rep mid_rep vss sky130_fd_pr__res_high_po_1p41 l=31.35
XRrep2 mid_rep vss vss sky130_fd_pr__res_high_po_1p41 l=31.35
* 200 fF on the cascode gate holds it against coupling from both TIA outputs
XCbc ibc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* light pulls tap_m down, so tap_m goes to inn and outp rises
Xpost vdd vss tap_r tap_m outp outn lp ln ipa postamp

.ends tia_core
