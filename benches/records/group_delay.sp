Front end group delay of the differential transimpedance
.param iavg=0
.include ../../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* 100 points a decade from 1 MHz land on 10 MHz and 1 GHz, and keep the
* phase step between points small enough for a central difference
.control
ac dec 100 1e6 3e9
write group_delay.raw v(outp) v(outn)
.endc
.end
