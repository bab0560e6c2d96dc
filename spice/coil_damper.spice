* Dampers across the post-amplifier coils
.subckt coil_damper vdd vss lp ln

* 33 ohm across each 5 nH coil, six stripes of about 200 ohm in parallel
* (the model bench's coil run reads 33.65 ohm at tt). The loads resonate
* near 2.8 GHz, where the coil is 88 ohm, so 33 ohm holds the resonance's Q
* under 1 (about 0.4). 50 ohm left the cathode path at -29.99 dB at a
* crossing (design note "The supply above 2 GHz: a rail for the coils failed
* headroom, dampers across the post-amplifier coils kept it"). The stripes
* carry only the coil's own DC drop of about 3 mV.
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
