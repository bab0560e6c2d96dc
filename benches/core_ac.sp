Drawn core alone: differential bandwidth with its coils and the photodiode model
.include ../spice/tia_core.spice
.include ../spice/coil.spice
.include ../spice/coil_damper.spice
.include ../spice/coil_tia.spice

* supply and photodiode, 150 fF, no photocurrent
Vdd vdd 0 {vdd}
Vpdk pdk 0 {vdd}
Ipd pdk in dc 0 ac 1
Cpd in pdk 150f

* bias currents that the bias block would source
Iibc vdd ibc dc 20u
Iipa vdd ipa dc 100u

* feedback returns tied as in rx_frontend
Xdut vdd 0 in in ref ref pdk outp outn lm lr lp ln ibc ipa tia_core

Xcoil_m vdd lm 0 coil_tia
Xcoil_r vdd lr 0 coil_tia
Xcoil_p vdd lp 0 coil
Xcoil_n vdd ln 0 coil
Xdamp vdd 0 lp ln coil_damper

* next-stage load
Cop outp 0 100f
Con outn 0 100f

.control
ac dec 50 1e6 20e9
write ac.raw v(outp) v(outn)
.endc
.end
