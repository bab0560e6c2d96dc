Front end PAM4 eye, 256-symbol de Bruijn pattern at 1.25 GBd
.param iavg=250u
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Cpd pd pdk 150f

* 200 uA pp around iavg, 100 ps edges, sent twice, from benches/pam4_o4.inc
.include pam4_o4.inc

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
tran 5p 412.1n 0 5p
write eye.raw v(outp) v(outn)
.endc
.end
