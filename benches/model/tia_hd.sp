Model block: TIA distortion against frequency, 200 uA pp around 250 uA
.include header.spice
.include split.spice
.include params.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 250u sin(250u 100u 30e6)
Cpd pd pdk 150f

* ammeter into the front end's input; the main sink carries the average
* photocurrent beside the pedestal
Vin pd in 0
Cw_pd in 0 10f
Isink in 0 {pedestal + 250u}
Iped ref 0 {pedestal}
Cw_ref ref 0 10f
* the pedestal's route from dcoc, as in rx_open
Cw_ped ref 0 15f

* the sinks' drain capacitances from the offset loop's block run, and the
* wire estimate of the sink's drain
Csink in 0 {c_sink}
Cped ref 0 {c_pedestal}
Cw_sink in 0 15f

Xcore vdd 0 in in ref ref pdk outp outn lm lr lp ln ibc ipa tap_m tap_r pa_inn pa_inp tia_core_split

* the post-amplifier's own inputs on the taps, through ammeters
Vpam tap_m pa_inn 0
Vpar tap_r pa_inp 0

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
* a few periods from the operating point at each frequency; the last four are measured
alter @Ipd[sin] = [ 250u 100u 30e6 ]
tran 3.3333e-10 3.3333e-07 0 3.3333e-10
write tia_hd_30.raw v(tap_m) v(tap_r) v(outp) v(outn)
alter @Ipd[sin] = [ 250u 100u 100e6 ]
tran 1e-10 1e-07 0 1e-10
write tia_hd_100.raw v(tap_m) v(tap_r) v(outp) v(outn)
alter @Ipd[sin] = [ 250u 100u 300e6 ]
tran 3.3333e-11 3.3333e-08 0 3.3333e-11
write tia_hd_300.raw v(tap_m) v(tap_r) v(outp) v(outn)
alter @Ipd[sin] = [ 250u 100u 600e6 ]
tran 1.6667e-11 1.6667e-08 0 1.6667e-11
write tia_hd_600.raw v(tap_m) v(tap_r) v(outp) v(outn)
.endc
.end
