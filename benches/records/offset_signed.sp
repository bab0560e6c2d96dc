Front end signed output offset, operating point with the offset loop closed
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
let offset_signed_mv = (v(outp)-v(outn))*1000
print offset_signed_mv
.endc
.end
