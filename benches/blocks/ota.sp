OTA block bench, open loop at the post-amplifier common mode
.param vcm=1.3 vout=0.8 ibias=10u

.include $ROOT/spice/ota.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm cm 0 {vcm}

XOTA vdd 0 inp inn out ibias ota

* integrator input network, noiseless so that the noise figure is the OTA alone
Rinp cm inp 280k noisy=0
Cinp inp 0 5p

* output load: C_int and the gate filter
Cload out 0 5p
Rgate out gate 30k noisy=0
Cgate gate 0 2p

* DC servo sets out to vout through a 1 GH choke, AC enters inn through 1 F
Eservo servo 0 value={v(cm) + v(out) - vout}
Lservo servo inn 1G
Vac drive 0 dc 0 ac 1
Cac drive inn 1

.control
* operating point at three output levels across the sink gate range
set vds_margin = 1e6
foreach level 0.5 0.8 1.1
  alterparam vout=$level
  reset
  op
  if $level = 0.8
    let idd_ua = -i(vdd)*1e6
    let vos_mv = 1e3*(v(inn) - v(inp))
    print idd_ua vos_mv
  end
  let margin = vector(16)
  let margin[0] = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[1] = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[2] = abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[3] = abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[4] = abs(@m.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[5] = abs(@m.xota.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[6] = abs(@m.xota.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[7] = abs(@m.xota.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[8] = abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[9] = abs(@m.xota.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[10] = abs(@m.xota.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[11] = abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[12] = abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[13] = abs(@m.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[14] = abs(@m.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[15] = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let level_margin = 1e3*vecmin(margin)
  if level_margin < $vds_margin
    set vds_margin = "$&level_margin"
  end
end
alterparam vout=0.8
reset

* open-loop gain and phase from inn to out
ac dec 50 1 1e9
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_db = loop_db[0]
meas ac ugf_hz when loop_db=0
meas ac phase_ugf_deg find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf_deg
print gain_db ugf_mhz pm_deg

* input-referred noise at 1 MHz
noise v(out) Vac lin 2 1e6 1.01e6
setplot previous
let vn_nv = inoise_spectrum[0]*1e9

print vn_nv
echo "vds_margin_mv = $vds_margin"
.endc
.end
