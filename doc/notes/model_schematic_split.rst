The model bench stopped on the schematic's tia_core
===================================================

The input clamps (commit d47cf61) are in the schematic only, so the model
bench has to run with ``--schematic`` to see them. On d47cf61,
``signoff sim signoff/tia.toml model --corner tt --schematic`` stopped at once
with "expected 20 post-amplifier input devices on the taps, found 0", and
every model row was left unmeasured.

Cause
-----

The block runs drive the post-amplifier from sources, so the bench cuts its
input gates from the taps (tia_core_split). It looked for the 20 input
fingers in a flat netlist, as Magic extracts the core. The schematic keeps
the post-amplifier as one instance of the postamp subcircuit, so no device
inside tia_core has its gate on a tap.

Fix
---

Commit 4ec6673 cuts the schematic's post-amplifier at its instance: the
ports that were on tap_r and tap_m go to pa_inp and pa_inn. The bench first
checks that the postamp subcircuit's inputs reach nothing but gates, so the
cut still removes exactly the post-amplifier's load from the taps. The flat
extraction is cut as before. Since then the same command runs to the end
(12 s at tt on 4ec6673).
