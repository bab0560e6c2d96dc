Core: the replica's single finger did not fit the row's wiring
==============================================================

The cascode replica M2r (1.6 um, one finger) sits at the end of the cascode
row, so its gate and drain reach the ibc bus of that row.

Failure
-------

Magic's full rules (``drc style drc(full)`` and ``drc check`` in a batch
Magic session on build/gds/tia_core.gds, from a draft of layout/tia_core.tcl
uncommitted on top of commit f7e42b3) gave, near M2r and its load:

.. list-table::
   :header-rows: 1

   * - Rule
     - Errors
     - Where
   * - met1.6, m1 area below 0.083 um^2
     - 1
     - a via1 left alone on the ibc bus
   * - via.5a, m1 overlap of via1 below 0.03 um on one side
     - 20
     - the source via of M2r
   * - met2.2, m2 spacing below 0.14 um
     - 4
     - the vss return of the replica load beside the M1 source line

Cause
-----

The ibc bus runs along the lower gate bars of the cascodes, whose 5 um fingers
put the bar 2.8 um below the row. M2r's 1.6 um finger puts its bar 1.1 um
below, so the via for the bus fell on no m1. The source via was 0.26 um wide
on the 0.23 um m1 of its diffusion column, with no m1 beyond it. The replica load's vss
return ran 0.1 um beside the M1 source line, the same net but a separate
shape.

Fix
---

An m1 tab takes M2r's lower bar down to the bus, its source via has its own
m1 pad 0.32 um wide, and the vss return joins the source line. Magic's count
was then zero, and ``signoff run signoff/core.toml --only drc,lvs`` passed
(commit 969b7a6).
