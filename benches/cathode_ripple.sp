Front end cathode ripple that moves a PAM4 level by 1 %
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 dc {vdd} ac 1
Ipd pdk pd dc {iavg} ac 0

* photodiode, an ideal capacitor set from the MIM below
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* lone MIM of the cathode bench's photodiode (8.5 um, 150 fF at tt), for its
* value at this corner
Vmim mim 0 dc 0 ac 1
XCmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* A PAM4 level step is a third of 200 uA pp. The allowed ripple moves the
* output by 1 % of a step at the worst frequency of the cathode path.
.control
ac lin 1 10e6 10e6
set mim_plot = $curplot
let cmim = mag(i(vmim))/(2*pi*10e6)
let cmim_ff = cmim*1e15

* photodiode 15 % above the MIM
alter cpd = 1.15*{$mim_plot}.cmim
alter @vpdk[acmag] = 0
alter @ipd[acmag] = 1
ac lin 1 10e6 10e6
let zt_above = mag(v(outp)-v(outn))
set zt_plot = $curplot
alter @vpdk[acmag] = 1
alter @ipd[acmag] = 0
ac dec 100 1e4 5e9
let path = mag(v(outp)-v(outn))
let worst = vecmax(path)
let ripple_above_mv = 1e3*0.01*{$zt_plot}.zt_above*200e-6/3/worst
let worst_above_mhz = vecmax((path ge worst)*real(frequency))/1e6
set above_plot = $curplot

* photodiode 15 % below the MIM
alter cpd = 0.85*{$mim_plot}.cmim
alter @vpdk[acmag] = 0
alter @ipd[acmag] = 1
ac lin 1 10e6 10e6
let zt_below = mag(v(outp)-v(outn))
set zt_plot = $curplot
alter @vpdk[acmag] = 1
alter @ipd[acmag] = 0
ac dec 100 1e4 5e9
let path = mag(v(outp)-v(outn))
let worst = vecmax(path)
let ripple_below_mv = 1e3*0.01*{$zt_plot}.zt_below*200e-6/3/worst
let worst_below_mhz = vecmax((path ge worst)*real(frequency))/1e6

let ripple_above_mv = {$above_plot}.ripple_above_mv
let worst_above_mhz = {$above_plot}.worst_above_mhz
let cmim_ff = {$mim_plot}.cmim_ff
let ripple_mv = ripple_above_mv
if ripple_below_mv lt ripple_above_mv
  let ripple_mv = ripple_below_mv
end
print cmim_ff ripple_above_mv worst_above_mhz ripple_below_mv worst_below_mhz ripple_mv
.endc
.end
