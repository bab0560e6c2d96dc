Front end start-up: supply ramp, and release from the bias's zero-current state
.param iavg=250u
.include ../spice/rx_frontend.spice

* first copy: supply ramps from 0 to vdd in 1 us
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
Vpdk1 pdk1 0 PWL(0 0 1u {vdd})
Ipd1 pdk1 pd1 dc {iavg}
Cpd1 pd1 pdk1 150f
Xramp vdd1 0 pd1 pdk1 outp1 outn1 rx_frontend
Cop1 outp1 0 100f
Con1 outn1 0 100f

* second copy: supply up, beta multiplier held at zero current, then released
* A fast ramp can start the multiplier through coupling alone, so this copy
* shows that the start-up circuit itself works.
Vdd2 vdd2 0 {vdd}
Vpdk2 pdk2 0 {vdd}
Ipd2 pdk2 pd2 dc {iavg}
Cpd2 pd2 pdk2 150f
Xheld vdd2 0 pd2 pdk2 outp2 outn2 rx_frontend
Cop2 outp2 0 100f
Con2 outn2 0 100f
.ic v(xheld.xopen.xbias.ng)=0 v(xheld.xopen.xbias.pg)={vdd}
* The held state has many nodes with no bias current. With ngspice's default
* of 100 iterations the operating point failed at ss_cold, and the transient
* fallback found the running state instead, so nothing was released.
.option itl1=1000

.control
tran 5n 60u 0 5n
* settled once the supply current is within 10% of its final value and above
* 2 mA, and the output offset stays within 10 mV. A dead bias leaves the
* front end well under 1 mA, which the floor catches.
let last = length(time) - 1
let idd1 = -i(Vdd1)
let idd2 = -i(Vdd2)
let bad1 = (abs(v(outp1)-v(outn1)) gt 0.01) or (idd1 lt 0.9*idd1[last]) or (idd1 lt 2e-3)
let bad2 = (abs(v(outp2)-v(outn2)) gt 0.01) or (idd2 lt 0.9*idd2[last]) or (idd2 lt 2e-3)
let settle_us = vecmax(bad1*time)*1e6
print settle_us
* A held copy that already draws the running current at time 0 was never
* held, so its release shows nothing: it is given 1 ms, past any limit.
let settle_us = vecmax(bad2*time)*1e6 + 1000*(idd2[0] gt 2e-3)
print settle_us
let idd_ma = idd1[last]*1000
print idd_ma
let idd_ma = idd2[last]*1000
print idd_ma
.endc
.end
