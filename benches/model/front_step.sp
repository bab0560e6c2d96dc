Model comparison: the offset loop's settling after a photocurrent step from 0 to 500 uA, on transistors
.include header.spice
.include cells.spice
.include top.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd PWL(0 0 1u 0 1.01u 500u)
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
* the transistors settle within 5 us at every corner
tran 2n 11u 0 10n
write front_step.raw v(outp) v(outn)
.endc
.end
