Model block: post-amplifier with its coils, driven from the TIA's output impedance
.include header.spice
.include split.spice
.include params.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Cpd pd pdk 150f
Cw_pd pd 0 10f

* The TIA side keeps its bias, so the core draws its own current; its taps
* are left on their own, cut from the post-amplifier's gates.
Isink pd 0 {pedestal}
Iped ref 0 {pedestal}
Cw_ref ref 0 10f
* the pedestal's route from dcoc, as in rx_open
Cw_ped ref 0 15f
Xcore vdd 0 pd pd ref ref pdk outp outn lm lr lp ln ibc ipa tap_m tap_r pa_inn pa_inp tia_core_split

* drive as the TIA gives it: the taps' operating points, the signal vd on
* the main TIA's tap alone (the dummy's stays put), and the TIA's output
* impedance per side
Vd d 0 dc 0 ac 1
Edp srcp 0 vol = '{tap_r}'
Edn srcn 0 vol = '{tap_m} - v(d)'
Rsp srcp pa_inp {r_source}
Rsn srcn pa_inn {r_source}

Xcoil_m vdd lm 0 coil_tia
Xcoil_r vdd lr 0 coil_tia
Xcoil_p vdd lp 0 coil
Xcoil_n vdd ln 0 coil
Xdamp vdd 0 lp ln coil_damper
* coil nodes, as in rx_open: about 150 um of 4 um met4 and met5 to each coil
Cw_lm lm 0 20f
Cw_lr lr 0 20f
Cw_lp lp 0 20f
Cw_ln ln 0 20f

Xbias vdd 0 ibc ipa iota iped bias
* The OTA's and the pedestal's bias currents have no load in this run; each
* is held near its diode's level so that its output device stays saturated.
Vota iota 0 0.7
Vped iped 0 0.7
Cw_bias1 ibc 0 20f
Cw_bias2 ipa 0 20f

* next stage: wire estimate, 100 fF, and the offset loop's input admittance
* from its block run
Cw_outp outp 0 20f
Cw_outn outn 0 20f
Cop outp 0 100f
Con outn 0 100f
Rlp outp 0 {r_loop}
Clp outp 0 {c_loop}
Rln outn 0 {r_loop}
Cln outn 0 {c_loop}

.control
op
print v(pa_inp) v(pa_inn) v(outp) v(outn) i(vdd) > postamp_op.txt
ac dec 40 1e6 20e9
write postamp_ac.raw v(pa_inp) v(pa_inn) v(outp) v(outn)
dc Vd -0.8 0.8 0.005
write postamp_dc.raw v(pa_inp) v(pa_inn) v(outp) v(outn)
.endc
.end
