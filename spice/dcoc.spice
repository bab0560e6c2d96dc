* DC-offset-cancellation loop: OTA integrator, gate filter, main and pedestal sinks
* Junction estimates on every MOSFET: ad = as = 0.29*W, pd = ps = W + 0.58*nf (um).
.include ota.spice

.subckt dcoc vdd vss outp outn ota int sink ref iota iped

* integrator, R_int 280 kohm and C_int 5 pF, loop crossing 90 to 330 kHz
* outp high drives ota up and raises the sink current.
* R_int in four 0.69 um stripes of 70 kohm, C_int in three 28.8 um units
XRip1 outp rip1 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRip2 rip1 rip2 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRip3 rip2 rip3 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRip4 rip3 inp_i vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRin1 outn rin1 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRin2 rin1 rin2 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRin3 rin2 rin3 vss sky130_fd_pr__res_high_po_0p69 l=147.5
XRin4 rin3 inn_i vss sky130_fd_pr__res_high_po_0p69 l=147.5
XCip1 inp_i vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCip2 inp_i vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCip3 inp_i vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCin1 inn_i int sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCin2 inn_i int sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCin3 inn_i int sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
Xota vdd vss inp_i inn_i ota iota ota

* Anti-windup: a 1/16 replica of the main sink, its gate on int, draws its
* share of the sink's current against 45 uA from a PMOS mirror, so ctl_aw
* falls once the sink would pass about 16 x 45 uA = 720 uA. The bias
* current moves that, and the replica and the sink see different drains:
* the overload record ("Corner runs outside CI") finds the sink held at 624
* to 991 uA over the four corners. Through XMaq a weak NMOS then draws on the integrator's
* non-inverting input, and the OTA holds int there with its inputs
* balanced: neither C_int nor the input filters wind up, and integration
* resumes as soon as the light ends.
XMar ctl_aw int src_ar vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=3.08 ps=3.08
* 16 x 450 ohm, one stripe as the pedestal's
XRar src_ar vss vss sky130_fd_pr__res_high_po_1p41 l=30.3
* limit current, 4.5 times the OTA's 10 uA: XMan copies the OTA's bias
* diode (w=5 l=2), XMap to XMal is 16 to 72 um
XMan pvaw iota vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMap pvaw pvaw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMal ctl_aw pvaw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=18 ad=20.88 as=20.88 pd=82.44 ps=82.44
* a threshold on ctl_aw and another on gaw keep the feed off below the limit
XMaq gaw ctl_aw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XRaq gaw vss vss sky130_fd_pr__res_high_po_0p35 l=100
* R_int's current during an overload, a few uA
XMai inp_i gaw vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* gate filter, 30 kohm and 2 pF, pole near 2.6 MHz keeps OTA noise out of band
XRg int gate vss sky130_fd_pr__res_high_po_0p69 l=63.1
XCg1 gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCg2 gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* main sink, 30 to 530 uA, 450 ohm degeneration sets 0.45 to 1.6 mS
XMs sink gate src_s vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
* two 5.73 um stripes in parallel
XRs1 src_s vss vss sky130_fd_pr__res_high_po_5p73 l=14.64
XRs2 src_s vss vss sky130_fd_pr__res_high_po_5p73 l=14.64

* pedestal sink, 30 uA at the dummy input
* It carries a fixed current, so unlike the main sink it can take 7.5 kohm of
* degeneration, which halves its noise against a copy of the main sink. The
* drop is 0.34 V at the 45 uA of hot, low-resistance corners, against ref at
* 0.63 V (ff, 100 C). The device stays small: a wider one shunts the
* degeneration through its Cgs above about 50 MHz and doubles the noise.
XMpd iped iped src_d vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2
XRpd src_d vss vss sky130_fd_pr__res_high_po_1p41 l=31.6
* 500 kohm and 2 pF, pole near 160 kHz, keep the diode's and the bias output's noise off the sink
XRpf1 iped rpf vss sky130_fd_pr__res_high_po_0p35 l=250
XRpf2 rpf gate_p vss sky130_fd_pr__res_high_po_0p35 l=250
XCpf1 gate_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCpf2 gate_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMp ref gate_p src_p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2
XRp src_p vss vss sky130_fd_pr__res_high_po_1p41 l=31.6

* Switched-off copies match the two inputs' drain capacitance: the main sink's
* size at ref and the pedestal's at the sink's drain, gate and source at vss.
XMsx ref vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
XMpx sink vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2

* Wire load estimates, met1 and met2 at about 0.08 fF/um with their vias, in
* a block of about 140 by 130 um
* R_int ends to the OTA gates, about 80 um each
Cw_inp inp_i vss 7f
Cw_inn inn_i vss 7f
* OTA output to C_int, the gate filter and the off copies' corner, about 150 um
Cw_int int vss 12f
* filter to the main sink, about 60 um
Cw_gate gate vss 5f
Cw_src src_s vss 3f
* bias input to the pedestal diode and filter
Cw_iped iped vss 6f
Cw_gp gate_p vss 4f
* anti-windup: mirror and comparator nodes, 30 to 50 um each
Cw_pvaw pvaw vss 4f
Cw_ctl ctl_aw vss 4f
Cw_gaw gaw vss 3f

.ends dcoc
