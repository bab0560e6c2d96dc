The TIA's static curve folds back at ss_hot
===========================================

Failure
-------

The second model fits the TIA's static curve over the whole swing of the
linearity sweep. The model bench sweeps the input current from -600 to
600 uA around the operating point with the sink held at its pedestal. At
ss_hot the tap difference falls to -0.371 V at -460 uA and then climbs
back to -0.328 V at -600 uA. The fit over the whole sweep missed the block
by more than the 5 % that a static curve may miss, and the bench stopped.

Cause
-----

Past -450 uA the main TIA's output rises until its cascode and input device
leave saturation and its gain collapses, so the curve turns back. A clipped
tanh is monotonic and cannot follow it.

Fix
---

The fit takes the curve within 500 uA of its centre, the widest swing of the
linearity sweep (1 mA pp around 500 uA), where the fold has only begun. It
then holds the block within 1.9 % at ss_hot (fit_tia_static_pct of run A
of the datasheet, on commit 49ad329). The fold lies outside the range
that the datasheet quotes for the model. The curve is in the tia_dc.raw of
every model bench run at ss_hot (run A's spec/model/ss_hot/tia_dc.raw gives
the figures above).
