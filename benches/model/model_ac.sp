Model run: transimpedance and bandwidth of the behavioural model
.include model.inc
.param iavg=0

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
ac dec 40 1e6 20e9
write model_ac.raw v(outp) v(outn)
.endc
.end
