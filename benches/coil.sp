Peaking coils, Y11 with port 2 and the substrate grounded
* pamtia.measure coil reads coil.raw and prints q_1ghz = -Im(Y11)/Re(Y11) at 1 GHz
* for each coil, where Y11 = -i(vcoil) or -i(vtia). 50 points a decade from
* 10 MHz land exactly on 1 GHz.
.include $ROOT/spice/coil.spice
.include $ROOT/spice/coil_tia.spice

* post-amplifier coil
Xcoil p1 0 0 coil
vcoil p1 0 dc 0 ac 1

* TIA coil
Xtia p1t 0 0 coil_tia
vtia p1t 0 dc 0 ac 1

.control
ac dec 50 10meg 10g
write coil.raw frequency i(vcoil) i(vtia)
.endc
.end
