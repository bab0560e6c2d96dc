Integrator OTA phase margin in place, Tian's probe between the OTA output and int
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

* offset loop closed, OTA output opened at the (ota, int) pair
Xdut vdd 0 pd pdk pd pd ref ref tianx int outp outn rx_open
Cop outp 0 100f
Con outn 0 100f

vtian tianx int dc 0 ac 1
itian 0 tianx dc 0 ac 0

.control
ac dec 40 1e3 2e9
write tian_v.raw v(tianx) i(vtian)
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 1e3 2e9
write tian_i.raw v(tianx) i(vtian)
.endc
.end
