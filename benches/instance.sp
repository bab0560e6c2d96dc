Receiver front end in a user's deck: operating point and transimpedance at tt
* Run by hand as `ngspice -b instance.sp`, with a .spiceinit in the working
* folder holding `set ngbehavior=hsa` and `set num_threads=1`. Without hsa
* ngspice reads the kit's models its own way: the output common mode moves by
* about 20 mV and the transimpedance by 0.08 dB from the project's runs.

* ngspice takes $PDK_ROOT from the environment in a .lib path. We name the
* combined library because libs.tech/ngspice stops on the lvt devices with
* "could not find a valid modelname" (and with hsa drops parameters of the
* poly resistors' models).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_frontend.spice
.temp 27

* supply
Vdd vdd 0 1.8

* photodiode, 150 fF between its cathode and pd, light flows into pd
Vpdk pdk 0 1.8
Ipd pdk pd dc 0 ac 1
Cpd pd pdk 150f

* pdr on the cathode node
Xfe vdd 0 pd pdk outp outn rx_frontend

* next-stage load
Cop outp 0 100f
Con outn 0 100f

.control
op
let cm_v = (v(outp) + v(outn))/2
print cm_v
ac lin 1 10e6 10e6
let zt_dbohm = db(v(outp) - v(outn))
print zt_dbohm
.endc
.end
