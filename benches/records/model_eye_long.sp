Model run: PAM4 eye of the behavioural model, PRBS13Q sent once at 1.25 GBd
.include model.inc
.param iavg=250u

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Cpd pd pdk 150f

* 200 uA pp around iavg, 100 ps edges: 1 ns at iavg, the pattern's last 64
* symbols, then its 8191 symbols once, written into the run folder by pamtia.pam4
.include prbs13q.inc

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

* the pattern ends at 6.605 us
.control
pre_osdi rx_frontend.osdi
tran 5p 6.62u 0 5p
write model_eye_long.raw v(outp) v(outn)
.endc
.end
