Core: ipa diode drawn 25% wide
==============================

Failure
-------

``signoff extract signoff/core.toml tia_core`` on a draft of
layout/tia_core.tcl (uncommitted, on top of commit f7e42b3) reported::

    Xpost/XM7 is nfet_01v8 W=16 L=0.5 in the schematic and W=20 L=0.5 in the layout

Cause
-----

The diode M7 was generated with the tails' finger width of 5 um. The schematic
has 16 um in 4 fingers, so 4 um each, which sets the tail mirror ratio of 10.

Fix
---

M7 has its own finger width (mirror_w, 4 um). Its narrower fingers put its
lower gate bar 0.5 um above the tails' bars, so a short m1 tab takes it down
to the ipa bus. LVS then matched (commit 969b7a6).
