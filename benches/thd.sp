Front end THD, 200 uA pp at 100 MHz around the average photocurrent
.param iavg=250u ipp=200u
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} sin({iavg} {ipp/2} 100e6)
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* from the closed-loop operating point; the last four periods are measured
.control
tran 5p 60n 0 5p
write thd.raw v(outp) v(outn)
.endc
.end
