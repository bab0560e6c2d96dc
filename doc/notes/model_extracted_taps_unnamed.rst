The model bench cannot cut the extracted core while the clamp is not drawn
==========================================================================

Without ``--schematic`` the model bench stops at every corner with "expected
20 post-amplifier input devices on the taps, found 0"
(``signoff sim signoff/tia.toml model --corner tt,ss_hot -j 2`` on the tree
of commit e9f6629). The same happens on d47cf61, before any change to the
model, so every model row of ``signoff run signoff/tia.toml`` is unmeasured
until this is mended.

Cause
-----

The extracted netlist of tia_core names no net tap_m or tap_r. Its nets
carry Magic's names, such as net_n7_725_49_06, because the layout labels
neither tap, and the names of the schematic come only with a layout that
matches it. Since commit d47cf61 the schematic holds the two input clamps
and the layout does not: ``signoff extract signoff/core.toml tia_core``
reports "nfet_01v8_lvt: 7 in the layout, 9 in the schematic" and leaves
out_m and out_r unmatched.

Fix
---

None in the model bench. The bench stays as it is, because cutting the
post-amplifier at guessed nets would put its load on the wrong node. The
layout must draw the clamps (the layout issue), after which the match names
the taps again. Until then the model is checked with ``--schematic``.
