Model block: offset loop (OTA integrator, gate filter, main and pedestal sinks)
.include header.spice
.include cells.spice
.include params.inc

Vdd vdd 0 {vdd}

* sink drains held at the TIA inputs' operating points; the ammeters read
* the sink currents
Vsink sink_d 0 dc {v_in} ac 0
Vref ref_d 0 dc {v_ref} ac 0
Vsm sink_d sink 0
Vrm ref_d ref 0

Xoff vdd 0 outp outn ota ota sink ref iota iped dcoc
* the bias block on its own supply, so that Vdd reads the offset loop alone
Vddb vddb 0 {vdd}
Xbias vddb 0 ibc ipa iota iped bias
* the core's two bias currents, held near the replica's and the tail
* diode's levels so that their output devices stay saturated
Vcas ibc 0 1.0
Vpa ipa 0 0.7

* The signal path stands in as a transimpedance to close the loop for the
* operating point alone: 1 MF into 1 F opens it above a microhertz.
* The average photocurrent is a source, so that a sweep can take the sink
* past its ceiling.
Viavg iavg 0 dc {iavg}
Bpath path 0 v = '-{z_dc} * (i(Vsm) - i(Vrm) - v(iavg))'
Rslow path held 1e6
Cslow held 0 1
Vac held d dc 0 ac 1
Edp outp_s 0 vol = '{v_cm} + v(d)/2'
Edn outn_s 0 vol = '{v_cm} - v(d)/2'
Vip outp_s outp dc 0 ac 0
Vin outn_s outn dc 0 ac 0

* the sink currents' difference for .noise, as a voltage
Hsum hs 0 Vsm 1
Hdif hs hd Vrm 1
Rload hd 0 1e12

.control
op
print v(d) i(Vsm) i(Vrm) v(xoff.gate) v(ota) i(Vdd) > dcoc_op.txt
noise v(hd) Vac dec 20 1e6 1e9 1
setplot noise1
write dcoc_noise_0.raw onoise_spectrum
ac dec 20 1 1e9
write dcoc_ac.raw v(d) i(Vsm) i(Vrm) v(xoff.gate) v(ota)
* the sinks' drain admittances, which load the TIA inputs
alter Vac ac = 0
alter Vsink ac = 1
alter Vref ac = 1
ac dec 20 1e6 1e10
write dcoc_drain.raw i(Vsm) i(Vrm)
* the loop's input admittance, which loads the post-amplifier outputs
alter Vsink ac = 0
alter Vref ac = 0
alter Vip ac = 1
alter Vin ac = 1
ac dec 20 1e6 1e10
write dcoc_input.raw i(Vip) i(Vin)
alter Vip ac = 0
alter Vin ac = 0
* sink noise under light, at 250 and 500 uA of average photocurrent
alter Viavg dc = 250u
noise v(hd) Vac dec 20 1e6 1e9 1
setplot previous
write dcoc_noise_250.raw onoise_spectrum
alter Viavg dc = 500u
noise v(hd) Vac dec 20 1e6 1e9 1
setplot previous
write dcoc_noise_500.raw onoise_spectrum
* the sink's current against its gate, from below no light to past its ceiling
dc Viavg -100u 2m 10u
write dcoc_sink.raw v(xoff.gate) i(Vsm) i(Vrm) v(d) v(ota) v(xoff.inp_i) v(xoff.inn_i)
* the sink's current against its drain, with 2 mA of light holding its gate
* at the OTA's upper rail
alter Viavg dc = 2m
dc Vsink 0.05 1.4 0.05
write dcoc_ceiling.raw v(xoff.gate) i(Vsm)
.endc
.end
