Model comparison: THD on transistors, 200 uA pp at 600 MHz around 250 uA
.include header.spice
.include cells.spice
.include top.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 250u sin(250u 100u 600e6)
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
* ten periods from the operating point; the last four are measured
tran 10p 16.67n 0 10p
write front_thd_600.raw v(outp) v(outn)
.endc
.end
