Behavioural model in a user's deck: transimpedance and bandwidth at tt, 250 uA average photocurrent
* Run from benches/ after make build; the other corners' cards sit beside this one.
.include ../model/cards/rx_model_tt.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 250u ac 1
Cpd pd pdk 150f

* pdr is tied to the photodiode's cathode, as on the transistor cell
Nfront vdd 0 pd pdk outp outn rx_model c_pd=150f
Cop outp 0 100f
Con outn 0 100f

.control
pre_osdi ../build/model/rx_frontend.osdi
ac dec 40 1e6 20e9
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=10e6
let edge = zt_dbohm - 3
meas ac bw_hz when zt=edge fall=last
let bw_mhz = bw_hz / 1e6
print zt_dbohm bw_mhz
.endc
.end
