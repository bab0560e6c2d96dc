Model block: TIA and dummy TIA with their coils, loaded by the post-amplifier
.include header.spice
.include split.spice
.include params.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 0 ac 1
Cpd pd pdk 150f

* ammeter into the front end's input: every load on pd but the photodiode
* lies behind it, and the sinks carry the pedestal alone
Vin pd in 0
Cw_pd in 0 10f
Isink in 0 {pedestal}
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
* test current into the taps for the output impedance, off in the first sweep
Itest tap_r tap_m dc 0 ac 0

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
print v(in) v(ref) v(tap_m) v(tap_r) v(outp) v(outn) i(vdd) > tia_op.txt
* The default solver is kept because KLU breaks .noise.
noise v(outp,outn) Ipd dec 20 1e6 1e9 1
setplot noise1
write tia_noise.raw inoise_spectrum onoise_spectrum
ac dec 40 1e6 20e9
write tia_ac.raw v(pd) v(in) i(vin) v(tap_m) v(tap_r) v(outp) v(outn)
alter Ipd ac = 0
alter Itest ac = 1
ac dec 40 1e6 20e9
write tia_zout.raw v(tap_m) v(tap_r)
* static transfer against an input current with no sink to follow it
alter Itest ac = 0
dc Ipd -600u 600u 10u
write tia_dc.raw v(tap_m) v(tap_r)
* the input's voltage over the whole range of overload, the clamp's included
dc Ipd -1m 3m 40u
write tia_input.raw v(in)
.endc
.end
