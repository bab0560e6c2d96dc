* Cascoded shunt-feedback TIA with a split, shunt-peaked load
* Junction estimates on every MOSFET: ad = as = 0.29*W, pd = ps = W + 0.58*nf (um).

.subckt tia vdd vss in fb out tap l vbc

* input device, 12 uA/um at 2.1 mA for gm/ID near 15 at tt, Cgg near 115 fF
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=49.3 as=49.3 pd=189.7 ps=189.7

* cascode at the same density, keeps Cgd1 off the input
XM2 out vbc d1 vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=49.3 as=49.3 pd=189.7 ps=189.7

* load split at the tap: Rb 175 ohm below, Ra 325 ohm above, tap ratio 0.65
* The tap then sits 0.35 of the way from VGS1 to vdd, which keeps the
* post-amplifier tails out of triode when the bias current rises at hot,
* low-resistance corners. Two widest generator stripes in parallel for each
* keep the tap's mismatch under the pedestal.
XRb1 out tap vss sky130_fd_pr__res_high_po_5p73 l=4.89
XRb2 out tap vss sky130_fd_pr__res_high_po_5p73 l=4.89
XRa1 tap l vss sky130_fd_pr__res_high_po_5p73 l=10.17
XRa2 tap l vss sky130_fd_pr__res_high_po_5p73 l=10.17

* feedback, 1.5 kohm for noise, with Cf of 20 fF for phase margin at ff_cold
XRf out fb vss sky130_fd_pr__res_high_po_2p85 l=11.9
XCf out fb sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* input clamp: conducts once the input rises a threshold above out, which
* only overload does, so it holds pd about a threshold over the output's
* floor. 10 um at minimum length carries 2 mA with pd under 1.5 V at every
* corner (overload_input row, 1.21 V at ss_hot) and adds only a few fF
* across Rf beside Cf's; the same device sits on the dummy TIA.
XMcl fb fb out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16

.ends tia
