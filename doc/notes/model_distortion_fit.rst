Model distortion fitted at the TIA's taps missed the output at 600 MHz
=======================================================================

Failure
-------

The second model's first distortion fit took the rise of HD2 with frequency
from the TIA's taps, where it climbs steadily (at tt, -53.4 dBc at 30 MHz to
-39.6 dBc at 600 MHz for 200 uA pp around 250 uA). The model's THD at
600 MHz then came out worse than the transistors' at tt, near the limit of
the model_thd_600 row.

Cause
-----

At the output, the post-amplifier's own even-order term has the opposite
sign to the TIA's and cancels part of it. On the transistors the cancellation
is deepest near 100 MHz, where the output's HD2 dips below its 30 MHz value
(-59.5 against -56.5 dBc at tt, -62.0 against -53.4 dBc at ss_cold), and it
still takes about 4 dB off at 600 MHz. The model's rise, a zero and a pole on
the TIA's distortion, turns its phase as it rises, so the two terms did not
cancel in the model as they do on the transistors.

Fix
---

The fit takes HD2 at the front end's output from the block run, which holds
the post-amplifier in place, and predicts it from both static even terms with
their signs and the rise on the TIA's term. One zero cannot follow the dip at
100 MHz, so the fit leans on 300 and 600 MHz and the model reads high near
100 MHz. Fitted on all four frequencies alike, it missed the output's HD2 by
13.9 dB at ss_cold (``signoff sim signoff/tia.toml model --corner ss_cold``
on commit bda98fa), which stopped the bench. The harmonics quoted here are
those of the transistors' block runs (tia_hd_30.raw to tia_hd_600.raw of
the model bench) in run A of the datasheet, on commit 49ad329.
