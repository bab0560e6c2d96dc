Model comparison: the overload bench's 2 mA burst held 10 us from the dark, on transistors
.param iburst=2m ton=1u tlit=10u tedge=200p
.include header.spice
.include cells.spice
.include top.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}

* photodiode: photocurrent, capacitance and junction, as in benches/overload.sp
Ipd pdk pd pwl(0 0 {ton} 0 {ton+tedge} {iburst} {ton+tlit} {iburst} {ton+tlit+tedge} 0)
Cpd pd pdk 150f
Dpd pd pdk dpd
.model dpd d is=1e-14 n=1.0 rs=5 cjo=0

* light marker, 1 while lit
Vlight light 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {ton+tlit} 1 {ton+tlit+tedge} 0)

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.save v(outp) v(outn) v(pd) v(light)

* the overload bench's run; pamtia.measure reads it as it reads the bench's
.control
tran 2n 36u
write front_overload.raw v(outp) v(outn) v(pd) v(light)
.endc
.end
