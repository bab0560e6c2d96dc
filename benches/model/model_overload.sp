Model run: the overload bench's 2 mA burst held 10 us from the dark, on the behavioural model
.param iburst=2m ton=1u tlit=10u tedge=200p
.include model.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}

* photodiode: photocurrent, capacitance and junction, as in benches/overload.sp
Ipd pdk pd pwl(0 0 {ton} 0 {ton+tedge} {iburst} {ton+tlit} {iburst} {ton+tlit+tedge} 0)
Cpd pd pdk 150f
Dpd pd pdk dpd
.model dpd d is=1e-14 n=1.0 rs=5 cjo=0

* light marker, 1 while lit
Vlight light 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {ton+tlit} 1 {ton+tlit+tedge} 0)

Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.save v(outp) v(outn) v(pd) v(light)

* the overload bench's run; pamtia.measure reads it as it reads the bench's
.control
pre_osdi rx_frontend.osdi
tran 2n 36u
write model_overload.raw v(outp) v(outn) v(pd) v(light)
.endc
.end
