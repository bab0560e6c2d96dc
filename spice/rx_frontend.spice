* Receiver front end: open-loop wrapper and product top level
.include tia_core.spice
.include dcoc.spice
.include bias.spice
.include coil.spice
.include coil_tia.spice
.include coil_damper.spice

* Loops open at port pairs: offset loop (sink, pd), TIA loops (fb, pd) and
* (fbr, ref), OTA loop (ota, int). rx_frontend ties each pair.
.subckt rx_open vdd vss pd pdr sink fb ref fbr ota int outp outn

Xcore vdd vss pd fb ref fbr pdr outp outn lm lr lp ln ibc ipa tia_core

* TIA loads: a small coil whose self-resonance stays far above the response
Xcoil_m vdd lm vss coil_tia
Xcoil_r vdd lr vss coil_tia

* post-amplifier loads, damped
Xcoil_p vdd lp vss coil
Xcoil_n vdd ln vss coil
Xdamp vdd vss lp ln coil_damper

Xdcoc vdd vss outp outn ota int sink ref iota iped dcoc
Xbias vdd vss ibc ipa iota iped bias

* wire load estimates between blocks
Cw_sink sink vss 15f
Cw_pd pd vss 10f
Cw_ref ref vss 10f
* the pedestal's route from dcoc, as long as the sink's
Cw_ped ref vss 15f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_bias1 ibc vss 20f
Cw_bias2 ipa vss 20f
* coil nodes, about 150 um of 4 um met4 and met5 to a coil of 0.11 to
* 0.12 mm2 beside the block
Cw_lm lm vss 20f
Cw_lr lr vss 20f
Cw_lp lp vss 20f
Cw_ln ln vss 20f

.ends rx_open

.subckt rx_frontend vdd vss pd pdr outp outn
Xopen vdd vss pd pdr pd pd ref ref int int outp outn rx_open
.ends rx_frontend
