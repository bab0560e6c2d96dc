Headroom check: VDS against VDSAT of every MOSFET of the front end
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
set width=250
op
print v(pd) v(outp) v(outn)
show m : vds vdsat vgs vth id
alterparam iavg=500u
reset
op
print v(pd) v(outp) v(outn)
show m : vds vdsat vgs vth id
.endc
.end
