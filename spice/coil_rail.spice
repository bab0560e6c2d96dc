* Peaking coils' supply: filtered rail for the TIA coils, dampers on the post-amplifier coils
* A 5.73 um res_high_po stripe is 58.8 ohm of heads and 55.8 ohm/um of body at tt.

.subckt coil_rail vdd vss rail lp ln

* TIA coils' rail, 4.8 ohm and 8.4 pF, corner near 4 GHz
* 20 mV at the TIA coils' 4.2 mA. Twenty-one 100 ohm stripes in parallel, each
* at the generator's shortest length.
XRr1 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr2 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr3 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr4 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr5 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr6 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr7 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr8 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr9 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr10 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr11 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr12 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr13 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr14 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr15 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr16 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr17 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr18 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr19 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr20 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRr21 vdd rail vss sky130_fd_pr__res_high_po_5p73 l=0.5
* decoupling, five 28.8 um units, top plates on the rail
XCr1 rail vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCr2 rail vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCr3 rail vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCr4 rail vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCr5 rail vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

* post-amplifier coils' dampers, 100 ohm across each 5 nH coil
* Two 200 ohm stripes in parallel. They take the loads' resonance near 2.8 GHz
* down to a Q near 1, and carry only the coil's own drop of about 3 mV.
XRdp1 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp2 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn1 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn2 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28

* Wire load estimates, met1 and met2 at about 0.08 fF/um
* rail strap along the stripes and over the capacitor row, about 200 um
Cw_rail rail vss 16f
* damper ends to the coil pins, about 60 um each
Cw_lp lp vss 5f
Cw_ln ln vss 5f

.ends coil_rail
