* Dampers across the post-amplifier coils
.subckt coil_damper vdd vss lp ln

* 33 ohm across each 5 nH coil, six 200 ohm stripes in parallel
* The loads resonate near 2.8 GHz, where the coil is 88 ohm, so 33 ohm holds
* the resonance's Q under 1. They carry only the coil's own drop of about 3 mV.
XRdp1 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp2 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp3 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp4 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp5 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdp6 vdd lp vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn1 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn2 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn3 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn4 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn5 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRdn6 vdd ln vss sky130_fd_pr__res_high_po_5p73 l=2.28

* Wire load estimates, met1 and met2 at about 0.08 fF/um
* stripe ends to the coil pins, about 60 um each
Cw_lp lp vss 5f
Cw_ln ln vss 5f

.ends coil_damper
