Model block: peaking coils from the generator, seen from the load port
.include header.spice
.include cells.spice

* port 1 on the supply, at AC ground; a test current into port 2
Vdd vdd 0 {vdd}
Xpost vdd lp 0 coil
Ipost 0 lp dc 0 ac 1
Xtia vdd lm 0 coil_tia
Itia 0 lm dc 0 ac 1
* the post-amplifier coils' damper, one half driven, the other on the supply
Xdamp vdd 0 ld vdd coil_damper
Idamp 0 ld dc 0 ac 1
* each coil's route, as in rx_open: about 150 um of 4 um met4 and met5
Cw_lp lp 0 20f
Cw_lm lm 0 20f

.control
ac dec 40 1e7 20e9
write coil_ac.raw v(lp) v(lm) v(ld)
.endc
.end
