Model comparison: the whole front end's transimpedance on transistors
.include header.spice
.include cells.spice
.include top.spice
.include params.inc

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
ac dec 40 1e6 20e9
write front_ac.raw v(outp) v(outn)
.endc
.end
