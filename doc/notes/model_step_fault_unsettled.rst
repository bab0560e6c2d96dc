The planted sink fault stopped the model bench instead of failing its row
=========================================================================

Failure
-------

The planted fault sink_at_pedestal gives the model's sink the slope that it
has at the 30 uA pedestal over its whole range, as the first model had it.
Its model_step row must catch it. In a patched copy the model's step run
never came within 10 mV of its level in 40 us, and the bench stopped with an
error, so the row was not measured. signoff counts a crash as no catch.

Cause
-----

With the slope at the pedestal, 0.45 mS at tt (the first model's g_sink in
its card from the run on commit 3bb9224), the gate must rise about 1.1 V to
sink 500 uA,
which takes it to the OTA's upper rail, where the model's integrator holds.
The loop then never settles, and the bench treated an unsettled step as a
broken run.

Fix
---

An unsettled step is a result of the model, not a broken run. The model's
step run now gives its length after the step, 40 us, as a lower bound on the
settling time, with model_step_settled = 0, and the row fails on it. The
transistors' step run still stops the bench when it does not settle, because
the comparison then has no reference.
