Model run: offset loop's settling after a photocurrent step from 0 to 500 uA
.include model.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd PWL(0 0 1u 0 1.01u 500u)
Cpd pd pdk 150f

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi rx_frontend.osdi
tran 2n 41u 0 20n
write model_step.raw v(outp) v(outn) v(pd)
.endc
.end
