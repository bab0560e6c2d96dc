The second model's post-amplifier gave twice its gain
=====================================================

Failure
-------

In the second model's first run the transimpedance at 10 MHz came out 6 dB,
a factor of two, above the transistors' at tt, far past the model_gain
row's 0.5 dB.

Cause
-----

The first model wrote each side's drive of the pair as i_max tanh(gm v /
(2 i_max)), so that each side carries gm/2 of the input and the differential
output gets gm times the load. The second model's drive, a bend and a clip,
was written with gm in place of gm/2, and the clip levels were set from the
differential swing without the same factor of two.

Fix
---

Each side's drive is gm/2 times the bent input, and its clip levels are half
the differential output's limits over the load. The test of model slips
keeps a half-gain slip (a quarter of gm on each side), which must move the
transimpedance by more than the model_gain row allows.
