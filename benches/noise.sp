Front end input-referred noise, 1 MHz to 1 GHz
.param iavg=0
.include ../spice/rx_frontend.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc {iavg} ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

* The default solver is kept because KLU breaks .noise.
.control
noise v(outp,outn) Ipd dec 20 1e6 1e9 1
setplot noise2
let irms_na = inoise_total*1e9
print irms_na
.endc
.end
