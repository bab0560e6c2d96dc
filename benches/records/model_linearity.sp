Model run: THD and fundamental of the behavioural model, a sine at 100 MHz
.include model.inc
* iavg and ipp (peak to peak), written by the sweep for each point
.include params.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} sin({iavg} {ipp/2} 100e6)
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

* from the closed-loop operating point; the last four periods are measured
.control
pre_osdi rx_frontend.osdi
tran 5p 60n 0 5p
write model_linearity.raw v(outp) v(outn)
.endc
.end
