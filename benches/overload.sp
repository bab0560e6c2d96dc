Front end overload: a burst of light held 10 us, then dark
.param iburst=2m ton=1u tlit=10u tedge=200p
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}

* photodiode: photocurrent, capacitance and junction
* An ideal current source drives pd to any voltage. The junction forward
* biases once pd rises above the cathode and then holds pd there, as the
* photodiode itself would; 5 ohm stands for its contact and well resistance.
Ipd pdk pd pwl(0 0 {ton} 0 {ton+tedge} {iburst} {ton+tlit} {iburst} {ton+tlit+tedge} 0)
Cpd pd pdk 150f
Dpd pd pdk dpd
.model dpd d is=1e-14 n=1.0 rs=5 cjo=0

* light marker, 1 while lit
Vlight light 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {ton+tlit} 1 {ton+tlit+tedge} 0)

* rx_frontend's ties, with the sink's current sensed
Xdut vdd 0 pd pdk sinkx pd ref ref int int outp outn rx_open
Vsink sinkx pd 0
Cop outp 0 100f
Con outn 0 100f

.save v(outp) v(outn) v(pd) v(light) i(Vsink)

* 25 us of dark after the burst. ngspice picks its own step under a 2 ns
* ceiling; the loop settles in microseconds against edges of 200 ps.
* pamtia.measure overload reads pd's peak while lit, the recovery to within
* 10 mV of the offset before the burst, and the sink's current just before
* the light ends (its limit once the burst passes it).
.control
tran 2n 36u
write overload.raw v(outp) v(outn) v(pd) v(light) i(Vsink)
.endc
.end
