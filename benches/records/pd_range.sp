Front end with a photodiode of other capacitance and series resistance
.param iavg=0 cpd=150f rser=0
.include ../../spice/rx_frontend.spice

* photodiode: junction capacitance, then its series resistance to pd
Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pdj dc {iavg} ac 1
Cpd pdj pdk {cpd}
* ngspice sets a resistance below 1e-12 ohm to 1e-12 ohm with a warning, so
* 0 ohm is run as 1 mohm.
Rser pdj pd {max(rser, 1e-3)}

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* The noise row's sweep. The default solver is kept because KLU breaks .noise.
.control
ac dec 50 1e6 20e9
write ac.raw v(outp) v(outn)
noise v(outp,outn) Ipd dec 20 1e6 1e9 1
setplot noise2
let irms_na = inoise_total*1e9
print irms_na
.endc
.end
