Offset loop phase margin, Tian's probe between the main sink and pd
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

* every other loop closed by wiring, as in rx_frontend
Xdut vdd 0 pd pdk tianx pd ref ref int int outp outn rx_open
Cop outp 0 100f
Con outn 0 100f

* probe at the sink's drain
vtian tianx pd dc 0 ac 1
itian 0 tianx dc 0 ac 0

.control
ac dec 40 100 1e9
write tian_v.raw v(tianx) i(vtian)
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 100 1e9
write tian_i.raw v(tianx) i(vtian)
.endc
.end
