Core: MIM capacitor too close to another net's metal3
=====================================================

Failure
-------

Magic's full rules (``drc style drc(full)`` and ``drc check`` in a batch
Magic session on build/gds/tia_core.gds, from a draft of layout/tia_core.tcl
uncommitted on top of commit f7e42b3) gave 10 errors of capm.11, "MiM cap
spacing to unrelated metal3 < 1.34um", at the left edge of the dummy's 150 fF
load Cdum.

Cause
-----

The ref bus reaches the top plate of Cdum through a via stack (m2 to m4). The
stack's m3 landing sat 0.64 um from the capm layer, and capm.11 asks for
1.34 um to any m3 that is not the capacitor's own bottom plate. The usual m3
spacing of 0.3 um does not apply near a MIM.

Fix
---

The stack moved to the ring edge, 1.69 um from the capm, and an m4 run
carries ref from there onto the top plate. The same applies to the cascode
gate's Cbc, whose ibc riser keeps 1.57 um. ``signoff run signoff/core.toml
--only drc,lvs`` then passed DRC in both the kit's KLayout deck and Magic's
full rules (commit 969b7a6).
