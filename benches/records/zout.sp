Front end differential output impedance
.param iavg=0
.include ../../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend

* 1 A AC into outp and out of outn. The next stage's 100 fF is left off, so
* the curve is the block's own and the integrator adds its load.
Iout outn outp dc 0 ac 1

.control
ac dec 50 1e6 10e9
write zout.raw v(outp) v(outn)
.endc
.end
