Core: split input devices did not merge in LVS
==============================================

M1 and the cascode M2 of each TIA are drawn as two halves of 17 fingers, so
that the main and dummy M1 share a common centroid (main, dummy, dummy, main)
and each cascode half sits straight above its own M1 half.

Failure
-------

``signoff extract signoff/core.toml tia_core`` on the first draft of
layout/tia_core.tcl (uncommitted, on top of commit f7e42b3) reported::

    nfet_01v8_lvt: 11 in the layout, 7 in the schematic (parallel ones as one);
    25 nets in the layout, 23 in the schematic

Cause
-----

Each M1 half was wired only to the cascode half above it. The two halves of a
TIA were then two M1-M2 stacks in parallel, each with its own d1 node, which
is the same circuit at DC but not the same netlist. netgen merges parallel
devices only, so neither the M1 halves nor the M2 halves could merge.

Fix
---

An m4 strap across the d1 drops of each device's two halves joins the d1
nodes, one strap for the main TIA and one for the dummy (commit 969b7a6). The
same run then wrote build/extracted/tia_core.spice, and ``signoff run
signoff/core.toml --only drc,lvs`` passed with 30 devices and 14 ports
matched. The planted fault unjoined_input_halves shortens the main strap again
and must fail lvs.
