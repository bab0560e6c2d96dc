Bias block restart from the zero-current state at a steady supply

.include $ROOT/spice/bias.spice

Vdd vdd 0 {vdd}

XBIAS vdd 0 ibc ipa iota iped bias

* diode loads through ammeters, ibc sits about 0.3 V higher on its resistor
Vibc ibc ibc_load 0
XLBC ibc_load ibc_load bc_source 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Rbc bc_source 0 15k
Vipa ipa ipa_load 0
XLPA ipa_load ipa_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
Viota iota iota_load 0
XLOTA iota_load iota_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Viped iped iped_load 0
XLPED iped_load iped_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* both mirrors off, released with uic
.ic v(vdd)={vdd} v(xbias.ng)=0 v(xbias.rs)=0 v(xbias.pg)={vdd}

.save v(ibc) v(ipa) v(iota) v(iped) i(vdd) i(vibc) i(vipa) i(viota) i(viped)
.save @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 20u uic
let last = length(time) - 1
let i_ibc_ua = 1e6*i(vibc)[last]
let i_ipa_ua = 1e6*i(vipa)[last]
let i_iota_ua = 1e6*i(viota)[last]
let i_iped_ua = 1e6*i(viped)[last]
let idd_ua = -1e6*i(vdd)[last] - i_ibc_ua - i_ipa_ua - i_iota_ua - i_iped_ua
let istartup_ua = 1e6*@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id][last]
let ibranch_ua = 1e6*@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id][last]
print v(ibc)[last] v(ipa)[last] v(iota)[last] v(iped)[last]

* settling of ipa to 2%
let ipa_error = abs(i(vipa)/i(vipa)[last] - 1)
meas tran settle_s when ipa_error=0.02 cross=last
let settle_us = settle_s*1e6
print i_ibc_ua i_ipa_ua i_iota_ua i_iped_ua idd_ua istartup_ua ibranch_ua settle_us
.endc
.end
