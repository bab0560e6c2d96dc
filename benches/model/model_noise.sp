Model run: input-referred noise of the behavioural model, 1 MHz to 1 GHz
.include model.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 0 ac 1
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
noise v(outp,outn) Ipd dec 20 1e6 1e9 1
setplot noise1
write model_noise.raw inoise_spectrum
.endc
.end
