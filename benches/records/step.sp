Front end settling after a photocurrent step from 0 to 500 uA
.param ipeak=500u ton=1u tedge=10n
.include ../../spice/rx_frontend.spice

* the model bench's step: 0 to 500 uA at 1 us, 10 ns edge
Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd pwl(0 0 {ton} 0 {ton+tedge} {ipeak})
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* The transistors settle in 2 to 4 us, so 9 us after the step leaves room to see
* them stay. ngspice picks its own step under a 2 ns ceiling, as in the overload run.
.control
tran 2n 10u
write step.raw v(outp) v(outn)
.endc
.end
