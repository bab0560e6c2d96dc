Front end supply rejection, 1 V AC on vdd, cathode and pdr on their own quiet node
.param iavg=0
.include ../spice/rx_frontend.spice

* supply ripple, photodiode cathode quiet
Vdd vdd 0 dc {vdd} ac 1
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
ac dec 40 1e4 5e9
let supply_db = db(v(outp)-v(outn))
let worst_db = vecmax(supply_db)
let worst_mhz = vecmax((supply_db ge worst_db)*real(frequency))/1e6

* outputs' common mode, no row
let cm_db = db((v(outp)+v(outn))/2)
let cm_worst_db = vecmax(cm_db)
let cm_worst_mhz = vecmax((cm_db ge cm_worst_db)*real(frequency))/1e6
print worst_db worst_mhz cm_worst_db cm_worst_mhz
write psrr.raw v(outp) v(outn)
.endc
.end
