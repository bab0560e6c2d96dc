Front end low-frequency cutoff set by the offset loop
.param iavg=0
.include ../../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* from well under the loop's crossing (about 90 kHz with no light) up to the
* 10 MHz reference of the transimpedance row
.control
ac dec 50 100 20e6
write low_cutoff.raw v(outp) v(outn)
.endc
.end
