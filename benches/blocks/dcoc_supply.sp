Offset loop block: the main sink's gate against vdd, with the bias block in place
.param isink=30u vdrop=0.45 vdrain=0.75 ztia=1.8k

.include $ROOT/spice/dcoc.spice
.include $ROOT/spice/bias.spice

Vdd vdd 0 dc {vdd} ac 1
Xbias vdd 0 ibc ipa iota iped bias
* the core's two bias currents, held near the replica's and the tail diode's
* levels so that their output devices stay saturated
Vcas ibc 0 1.0
Vpa ipa 0 0.7

* sink drains held at the TIA inputs' level, quiet
Vsink sink 0 {vdrain}
Vref ref 0 {vdrain}

Xoff vdd 0 outp outn ota ota sink ref iota iped dcoc

* Post-amplifier outputs: common mode a fixed drop below vdd, as the loads
* return to vdd. The signal path stands in as a transimpedance that closes the
* loop at the operating point alone (1 Mohm into 1 F), so the difference is
* quiet in the AC run and the sink carries isink.
Bpath path 0 v = '{ztia}*({isink} + i(Vsink))'
Rslow path held 1e6
Cslow held 0 1
Edp outp vdd vol = '-{vdrop} + v(held)/2'
Edn outn vdd vol = '-{vdrop} - v(held)/2'

.control
op
let isink_ua = -i(Vsink)*1e6
let vgate = v(xoff.gate)
print isink_ua vgate
ac dec 40 1e4 3e8
let gate_db_f = db(v(xoff.gate))
let ota_db_f = db(v(ota))
let gate_db = vecmax(gate_db_f)
let ota_db = vecmax(ota_db_f)
let gate_mhz = vecmax((gate_db_f ge gate_db)*real(frequency))/1e6
print gate_db gate_mhz ota_db
.endc
.end
