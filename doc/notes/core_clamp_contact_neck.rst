Core: m1 neck at the input clamp's gate contact
================================================

The input clamp is drawn without the m1 frame of the other devices, and short
m1 tabs join the generator's two gate contacts (one above the fingers, one
below) to the middle diffusion column.

Failure
-------

``signoff run signoff/core.toml --only drc,lvs`` on a draft of
layout/tia_core.tcl (uncommitted, on top of commit d47cf61) passed LVS and
failed DRC with 4 markers of m1.1 (m1 width below 0.14 um) in the kit's
KLayout deck and 2 of met1.1 in Magic's rules, at (-22.65, 33.53) and
(22.65, 33.53), the upper gate contact of each clamp.

Cause
-----

The upper tab was 0.4 um wide and centred on the middle column, while the
generator puts the upper contact on the second finger, 0.095 to 0.385 um to
one side. The two shapes overlapped by 0.105 um only, which left a neck
narrower than the rule where they met.

Fix
---

Each tab has a second, wider piece that covers the whole contact on either
side, kept 0.16 um beyond the ends of the outer columns, while the narrow
piece keeps 0.165 um from them beside the columns. The same command then
passed DRC and LVS (commit d38b1eb).
