* Test input for tests/test_drawable_sizes.py: a block with one device of each
* kind that the kit's generators cannot draw as simulated, and one that they can.
.subckt undrawable a b vss
* a MIM past the 30 um unit
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=40 l=20
* a poly resistor at a width that no generator cell has
XR1 a b vss sky130_fd_pr__res_high_po w=1 l=20
* the kit's extra-high poly, which the project does not use
XR2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20
* an ideal resistor
R1 a b 10k
* drawable: a generator width and a unit within 30 um
XR3 a b vss sky130_fd_pr__res_high_po_0p69 l=20
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* a wire estimate, which is not a device
Cw_a a vss 5f
.ends undrawable
