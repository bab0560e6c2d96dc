Model comparison: input-referred noise on transistors at 250 uA, 1 MHz to 1 GHz
.include header.spice
.include cells.spice
.include top.spice

Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk pd dc 250u ac 1
Cpd pd pdk 150f

Xdut vdd 0 pd pdk outp outn rx_frontend
Cop outp 0 100f
Con outn 0 100f

.control
* The default solver is kept because KLU breaks .noise.
noise v(outp,outn) Ipd dec 20 1e6 1e9 1
setplot noise1
write front_noise_light.raw inoise_spectrum
.endc
.end
