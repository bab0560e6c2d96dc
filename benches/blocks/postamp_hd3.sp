Post-amplifier HD3 against input swing, with the bias block and coils
.param amp=25m vcm=1.0
.include ../../spice/postamp.spice
.include ../../spice/bias.spice
.include ../../spice/coil.spice
.include ../../spice/coil_damper.spice

Vdd vdd 0 {vdd}

* taps driven through Ra||Rb, one side swinging as in the pseudo-differential front end
Vr tap_r_src 0 {vcm}
Vm tap_m_src 0 dc {vcm} sin({vcm} {amp} 100e6)
Rr tap_r_src tap_r 105
Rm tap_m_src tap_m 105

Xpost vdd 0 tap_r tap_m outp outn lp ln ipa postamp
Xcoil_p vdd lp 0 coil
Xcoil_n vdd ln 0 coil
Xdamp vdd 0 lp ln coil_damper
Xbias vdd 0 ibc ipa iota iped bias

* the other bias outputs into diodes, as in the front end
XMbc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMot iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMpe iped iped 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* OTA inputs through R_int, wires and the next stage
Cop outp 0 120f
Con outn 0 120f

.control
tran 5p 60n 0 5p
write hd3_25.raw v(outp) v(outn)
alterparam amp=50m
reset
tran 5p 60n 0 5p
write hd3_50.raw v(outp) v(outn)
alterparam amp=85m
reset
tran 5p 60n 0 5p
write hd3_85.raw v(outp) v(outn)
alterparam amp=120m
reset
tran 5p 60n 0 5p
write hd3_120.raw v(outp) v(outn)
.endc
.end
