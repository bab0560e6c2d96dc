Front end overload: average photocurrent stepped from 0 to 1 mA and back
.param ipeak=1m tedge=200p ton=5u thigh=45u
.include ../../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd pwl(0 0 {ton} 0 {ton+tedge} {ipeak} {ton+thigh} {ipeak} {ton+thigh+tedge} 0)
Cpd pd pdk 150f

* light marker for the control block, 1 while the light is on
Vlight light 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {ton+thigh} 1 {ton+thigh+tedge} 0)

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.save v(outp) v(outn) v(light) v(pd) v(xdut.ref) v(xdut.int)
+ v(xdut.xopen.xdcoc.gate) v(xdut.xopen.xdcoc.inp_i) v(xdut.xopen.xdcoc.inn_i)
+ v(xdut.xopen.xdcoc.xota.x1) v(xdut.xopen.xdcoc.xota.x2)
+ v(xdut.xopen.lm) v(xdut.xopen.lr) v(xdut.xopen.lp) v(xdut.xopen.ln)
+ v(xdut.xopen.ibc) v(xdut.xopen.ipa) v(xdut.xopen.iota) v(xdut.xopen.iped)

* The loop settles in microseconds against edges of 200 ps, so ngspice picks
* its own step under a 2 ns ceiling. The 95 us run (ton and twice thigh) takes
* about 10 s a corner. Nodes inside tia_core are left out, since the drawn
* core's extraction need not keep their names.
.control
tran 2n 95u
let offset = v(outp) - v(outn)
let last = length(time) - 1
meas tran t_on when v(light)=0.5 rise=1
meas tran t_off when v(light)=0.5 fall=1
meas tran offset_lit find offset when v(light)=0.999 fall=1
let index = vector(length(time))
let before = vecmax((time lt t_on)*(v(light) lt 0.001)*index)
let offset_before = offset[before]
let error = abs(offset - offset_before)

* settling to within 10 mV of the offset before the step, after each edge
let outside_on = (error gt 0.01) and (v(light) gt 0.999)
let outside_off = (error gt 0.01) and (time gt t_off)
let settle_on_us = (vecmax(outside_on*time) - t_on)*1e6
let settle_off_us = (vecmax(outside_off*time) - t_off)*1e6
let settled_on = abs(offset_lit - offset_before) lt 0.01
let settled_off = error[last] lt 0.01
print settled_on settle_on_us settled_off settle_off_us

* offset before the step, at the end of the light and at the end of the run
let offset_before_mv = 1e3*offset_before
let offset_lit_mv = 1e3*(offset_lit - offset_before)
let offset_after_mv = 1e3*(offset[last] - offset_before)
print offset_before_mv offset_lit_mv offset_after_mv

* operating point after the return against the one before the step
set op_shift = 0
foreach node pd xdut.ref xdut.int xdut.xopen.xdcoc.gate xdut.xopen.xdcoc.inp_i xdut.xopen.xdcoc.inn_i xdut.xopen.xdcoc.xota.x1 xdut.xopen.xdcoc.xota.x2 xdut.xopen.lm xdut.xopen.lr xdut.xopen.lp xdut.xopen.ln xdut.xopen.ibc xdut.xopen.ipa xdut.xopen.iota xdut.xopen.iped outp outn
  let node_shift = 1e3*abs(v($node)[last] - v($node)[before])
  if node_shift > $op_shift
    set op_shift = "$&node_shift"
  end
end
echo "op_shift_mv = $op_shift"

* extremes while lit: sink gate against the supply, TIA input
let gate_peak_v = vecmax(v(xdut.xopen.xdcoc.gate))
let pd_min_v = vecmin(v(pd))
print gate_peak_v pd_min_v
.endc
.end
