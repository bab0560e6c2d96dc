* DC-offset-cancellation loop: OTA integrator, gate filter, main and pedestal sinks
* Junction estimates on every MOSFET: ad = as = 0.29*W, pd = ps = W + 0.58*nf (um).
.include ota.spice

.subckt dcoc vdd vss outp outn ota int sink ref iota iped

* integrator, R_int 280 kohm and C_int 5 pF, loop crossing 90 to 330 kHz
* outp high drives ota up and raises the sink current.
XRip outp inp_i vss sky130_fd_pr__res_high_po w=1 l=861
XRin outn inn_i vss sky130_fd_pr__res_high_po w=1 l=861
XCip inp_i vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCin inn_i int sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xota vdd vss inp_i inn_i ota iota ota

* gate filter, 30 kohm and 2 pF, pole near 2.6 MHz keeps OTA noise out of band
XRg int gate vss sky130_fd_pr__res_high_po w=1 l=92
XCg gate vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* main sink, 30 to 530 uA, 450 ohm degeneration sets 0.45 to 1.6 mS
XMs sink gate src_s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
XRs src_s vss vss sky130_fd_pr__res_high_po w=10 l=12.6

* pedestal sink, 30 uA at the dummy input
* It carries a fixed current, so unlike the main sink it can take 7.5 kohm of
* degeneration, which halves its noise against a copy of the main sink. The
* drop is 0.34 V at the 45 uA of hot, low-resistance corners, against ref at
* 0.63 V (ff, 100 C). The device stays small: a wider one shunts the
* degeneration through its Cgs above about 50 MHz and doubles the noise.
XMpd iped iped src_d vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2
XRpd src_d vss vss sky130_fd_pr__res_high_po w=1 l=22.1
* 500 kohm and 2 pF, pole near 160 kHz, keep the diode's and the bias output's noise off the sink
XRpf iped gate_p vss sky130_fd_pr__res_high_po w=0.35 l=500
XCpf gate_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XMp ref gate_p src_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2
XRp src_p vss vss sky130_fd_pr__res_high_po w=1 l=22.1

.ends dcoc
