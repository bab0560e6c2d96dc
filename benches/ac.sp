Front end transimpedance, bandwidth and peaking
.param iavg=0
.include ../spice/rx_frontend.spice

* supply and photodiode, 150 fF, light flows into pd
Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend

* next-stage load
Cop outp 0 100f
Con outn 0 100f

.control
ac dec 50 1e6 20e9
write ac.raw v(outp) v(outn)
.endc
.end
