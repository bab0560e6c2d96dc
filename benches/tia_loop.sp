TIA and dummy TIA loop phase margins, Tian's probes at fb and fbr
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg}
Cpd pd pdk 150f

* both feedback returns opened, each probe at AC ground while the other runs
Xdut vdd 0 pd pdk pd mainx ref dummyx int int outp outn rx_open
Cop outp 0 100f
Con outn 0 100f

vmain mainx pd dc 0 ac 1
imain 0 mainx dc 0 ac 0
vdummy dummyx ref dc 0 ac 0
idummy 0 dummyx dc 0 ac 0

.control
ac dec 40 1e6 50e9
write main_v.raw v(mainx) i(vmain)
alter vmain acmag = 0
alter imain acmag = 1
ac dec 40 1e6 50e9
write main_i.raw v(mainx) i(vmain)
alter imain acmag = 0
alter vdummy acmag = 1
ac dec 40 1e6 50e9
write dummy_v.raw v(dummyx) i(vdummy)
alter vdummy acmag = 0
alter idummy acmag = 1
ac dec 40 1e6 50e9
write dummy_i.raw v(dummyx) i(vdummy)
.endc
.end
