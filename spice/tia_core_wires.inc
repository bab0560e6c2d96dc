* Wire-load estimates of tia_core, for schematic runs only (make schematic-rows)
* These are the first cut's eight estimates at the values they held until
* commit 969b7a6, where the core was drawn and they left spice/tia_core.spice
* (an ideal capacitor fails LVS). The first cut gave one reason for all of
* them, "wire load estimates, removed once the core is drawn". The comment
* above each pair says which wiring it stands for, with what the extraction
* of the drawn core puts on the same nets, to vss and in all (signoff extract
* signoff/core.toml tia_core, on commit e4f7436), for comparison only.
*
* The nets kept their names. The dummy's MIM now returns to pdr and is drawn
* 6.8 fF short of 150 fF to leave room for its wiring to pdr. That wiring was
* never an estimate, so nothing stands for it here, and ref sees 142.8 fF to
* pdr where the first cut had 150 fF to vss.

* TIA inputs, the pin to the gates of M1's 34 fingers
* (in 20.0 fF to vss, 30.0 fF in all; ref 20.7 and 37.8 fF)
Cw_in in vss 20f
Cw_ref ref vss 20f

* TIA outputs, M2's drain to Rb, Rf and Cf
* (out_m 7.7 and 56.1 fF; out_r 6.7 and 55.0 fF)
Cw_outm out_m vss 10f
Cw_outr out_r vss 10f

* taps, between Ra and Rb to the post-amplifier gates
* (tap_m 11.1 and 23.6 fF; tap_r 11.2 and 23.7 fF)
Cw_tapm tap_m vss 15f
Cw_tapr tap_r vss 15f

* post-amplifier outputs, the drains and R_L to the pins
* (outp 2.1 and 20.4 fF; outn 2.2 and 21.0 fF)
Cw_outp outp vss 15f
Cw_outn outn vss 15f
