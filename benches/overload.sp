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
* ceiling; the loop settles in microseconds against edges of 200 ps
.control
tran 2n 36u
let offset = v(outp) - v(outn)
let last = length(time) - 1
meas tran t_on when v(light)=0.5 rise=1
meas tran t_off when v(light)=0.5 fall=1

* offset in the dark, 100 ns before the burst
meas tran offset_before find offset at=0.9u
let error = abs(offset - offset_before)

* input's peak while lit
let pd_peak_v = vecmax((time ge t_on)*(time le t_off + 1n)*v(pd))

* from the light's end to the output within 10 mV for good; a run that ends
* outside gives the whole dark time, which fails the row
let outside = (error gt 0.01) and (time gt t_off)
let recover_us = (vecmax(outside*time) - t_off)*1e6
if error[last] gt 0.01
  let recover_us = (time[last] - t_off)*1e6
end
print pd_peak_v recover_us

* the sink's current at the end of the light, its limit once the burst passes it
meas tran sink_end find i(Vsink) at=10.99u
let sink_ua = -1e6*sink_end
print sink_ua
.endc
.end
