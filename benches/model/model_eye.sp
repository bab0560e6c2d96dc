Model run: PAM4 eye of the behavioural model, 256-symbol de Bruijn pattern at 1.25 GBd
.include model.inc
.param iavg=250u

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Cpd pd pdk 150f

* 200 uA pp around iavg, 100 ps edges, sent twice
.include pam4_o4.inc

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
tran 5p 412.1n 0 5p
write model_eye.raw v(outp) v(outn)
.endc
.end
