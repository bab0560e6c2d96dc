Front end operating point at the pins
.param iavg=0
.include ../../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
op
let pd_v = v(pd)
let outp_v = v(outp)
let outn_v = v(outn)
let cm_v = (v(outp) + v(outn))/2
print pd_v outp_v outn_v cm_v
write levels.raw v(pd) v(outp) v(outn)
.endc
.end
