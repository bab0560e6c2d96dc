Model run: THD of the behavioural model, 200 uA pp at 600 MHz around 250 uA
.include model.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 250u sin(250u 100u 600e6)
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
* ten periods from the operating point; the last four are measured
tran 10p 16.67n 0 10p
write model_thd_600.raw v(outp) v(outn)
.endc
.end
