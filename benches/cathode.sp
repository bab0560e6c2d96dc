Front end cathode path: cathode and pdr driven together
.param iavg=0
.include ../spice/rx_frontend.spice

* supply quiet, cathode and pdr on one driven node
Vdd vdd 0 {vdd}
Vpdk pdk 0 dc {vdd} ac 1
Ipd pdk pd dc {iavg}

* The photodiode is a MIM of 8.5 um, 150 fF at tt, so that it follows the
* kit's capacitor corner as the dummy does and the path shows the block's own
* imbalance. The dummy's 8.30 um MIM with its 6.8 fF of drawn wiring from ref
* to pdr (extracted) makes the same 150 fF.
XCpd pd pdk sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* differential output per volt of cathode
.control
ac dec 100 1e4 5e9
let h_db = db(v(outp)-v(outn))
let worst_db = vecmax(h_db)
let worst_mhz = vecmax((h_db ge worst_db)*real(frequency))/1e6
print worst_db worst_mhz
write cathode.raw v(outp) v(outn)
.endc
.end
