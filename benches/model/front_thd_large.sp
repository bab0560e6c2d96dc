Model comparison: THD on transistors, 1 mA pp at 100 MHz around 500 uA
.include header.spice
.include cells.spice
.include top.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 500u sin(500u 500u 100e6)
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
* eight periods from the operating point; the last four are measured
tran 10p 80n 0 10p
write front_thd_large.raw v(outp) v(outn)
.endc
.end
