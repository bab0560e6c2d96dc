* Degenerated differential post-amplifier with split tail and shunt-peaked loads
* Junction estimates on every MOSFET: ad = as = 0.29*W, pd = ps = W + 0.58*nf (um).
* outp - outn = +G*(inp - inn): the device on inp drives outn.

.subckt postamp vdd vss inp inn outp outn lp ln ipa

* pair, 50 um at 1 mA per side, near 20 uA/um
XM3 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
XM4 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8

* degeneration between the sources, gm*Rs near 1
XRs1 sp sn vss sky130_fd_pr__res_high_po_5p73 l=2.28
XRs2 sp sn vss sky130_fd_pr__res_high_po_5p73 l=2.28

* split tail, 1 mA each, 10 times the 100 uA of ipa
* 6 uA/um keeps VDSAT near 0.16 V, below the 0.25 V left under the pair at ss_hot.
XM5 sp ipa vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
XM6 sn ipa vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
XM7 ipa ipa vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.3 ps=18.3

* loads, 330 ohm to the coil nodes, gain near 2.4
XRLp outp lp vss sky130_fd_pr__res_high_po_5p73 l=4.5
XRLn outn ln vss sky130_fd_pr__res_high_po_5p73 l=4.5

.ends postamp
