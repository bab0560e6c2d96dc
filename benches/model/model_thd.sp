Model run: THD of the behavioural model, 200 uA pp at 100 MHz around 250 uA
.include model.inc
.param iavg=250u

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} sin({iavg} 100u 100e6)
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

* from the closed-loop operating point; the last four periods are measured
.control
pre_osdi rx_frontend.osdi
tran 5p 60n 0 5p
write model_thd.raw v(outp) v(outn)
.endc
.end
