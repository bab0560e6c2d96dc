Core: tap_r's riser landed on the tail's sn drop
================================================

The taps of the post-amplifier rise from the TIA tap bars on m4 in the gaps
between M3 and M4, 4.4 um either side of the middle, and change to m3 under
the pair to pass tap_r's m4 link.

Failure
-------

``signoff extract signoff/core.toml tia_core`` on a draft of
layout/tia_core.tcl (uncommitted, on top of commit d38b1eb), in which both
risers changed to m3 1.0 um below the lower gate bars, reported::

    23 nets in the layout, 24 in the schematic; unmatched nets of the schematic:
    tap_m (1 nfet_01v8_lvt gate, 2 res_high_po end), tap_r (1 nfet_01v8_lvt
    gate, 2 res_high_po end), xpost/sp (1 nfet_01v8 source/drain, 1
    nfet_01v8_lvt source/drain, 1 res_high_po end) and 1 more

Cause
-----

The tails reach sp and sn through m3 drops, and one pair of them also sits
4.4 um from the middle. On the left the drop ends at sp, below where tap_m
changes layer. On the right it runs up to sn, over the foot of tap_r's m3
and its via, so tap_r and sn became one net.

Fix
---

tap_r stays on m4 up to its own link and changes to m3 there, while tap_m
changes 0.9 um lower, just under the link. ``signoff run signoff/core.toml
--only drc,lvs`` then passed with 32 devices and 15 ports matched
(commit e3799b7).
