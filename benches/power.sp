Front end supply power with no light, from a transient
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* ngspice can fall back to a transient operating point without saying so, so
* the current is averaged over a transient instead.
.tran 1n 400n
.meas tran idd avg i(Vdd) from=200n to=400n
.meas tran power_mw param='-idd*vdd*1000'
.end
