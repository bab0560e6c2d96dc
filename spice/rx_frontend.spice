* Receiver front end: open-loop wrapper and product top level
.include tia_core.spice
.include dcoc.spice
.include bias.spice
.include coil.spice

* Loops open at port pairs: offset loop (sink, pd), TIA loops (fb, pd) and
* (fbr, ref), OTA loop (ota, int). rx_frontend ties each pair.
.subckt rx_open vdd vss pd sink fb ref fbr ota int outp outn

* TIA loads (lm, lr) tied to vdd: a coil there earns under 1 % of bandwidth at ss_hot, and
* its self-resonance lifts the response at ff_cold (doc/notes/coil_tia_load_resonance.rst).
Xcore vdd vss pd fb ref fbr outp outn vdd vdd lp ln ibc ipa tia_core

* post-amplifier loads
Xcoil_p vdd lp vss coil
Xcoil_n vdd ln vss coil

Xdcoc vdd vss outp outn ota int sink ref iota iped dcoc
Xbias vdd vss ibc ipa iota iped bias

* wire load estimates between blocks
Cw_sink sink vss 15f
Cw_pd pd vss 10f
Cw_ref ref vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_bias1 ibc vss 20f
Cw_bias2 ipa vss 20f

.ends rx_open

.subckt rx_frontend vdd vss pd outp outn
Xopen vdd vss pd pd pd ref ref int int outp outn rx_open
.ends rx_frontend
