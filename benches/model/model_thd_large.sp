Model run: THD of the behavioural model, 1 mA pp at 100 MHz around 500 uA
.include model.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 500u sin(500u 500u 100e6)
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
* eight periods from the operating point; the last four are measured
tran 10p 80n 0 10p
write model_thd_large.raw v(outp) v(outn)
.endc
.end
