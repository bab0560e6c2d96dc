* tia_core as its schematic gives it, cut down: the post-amplifier as one instance on the taps
.subckt postamp vdd vss inp inn outp outn lp ln ipa
XM3 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10
XM4 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10
XRs1 sp sn vss sky130_fd_pr__res_high_po_5p73 l=2.28
.ends postamp
.subckt tia_core vdd vss in fb ref fbr pdr outp outn lm lr lp ln ibc ipa
XRb1 out_m tap_m vss sky130_fd_pr__res_high_po_5p73 l=4.89
Xpost vdd vss tap_r tap_m outp outn lp ln ipa postamp
.ends tia_core
