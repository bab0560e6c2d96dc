Model noise under light 4.6 % low at ss_hot
===========================================

Failure
-------

The model_noise_light row holds the model's input noise at 250 uA within
5 % of the transistors'. With the sinks' noise fitted on its logarithm, the
model read 309.9 nA at ss_hot against 324.9 nA on the transistors, 4.6 %
low (``signoff sim signoff/tia.toml model --corner ss_hot`` on commit
bda98fa).

Cause
-----

The sinks' noise below about 10 MHz is the OTA's and the gate filter's,
which falls past the 2.6 MHz filter pole as a Lorentzian. The model can only
give it as a power law (OpenVAF's noise through an internal node with ddt
gives nothing in ngspice's .noise, as the toolchain notes say), and a fit of
the logarithm spreads its error evenly over the decades. The integral from
1 MHz to 1 GHz, which the row judges, then came out 4 to 6 % low.

Fix
---

The fit weights each point by its share of the integral, so the power law
holds the integrated noise: within 2.2 to 4.1 % of the block runs at 0, 250
and 500 uA (fit_sink_noise_pct of run A of the datasheet, on commit
49ad329), and the model's noise at 250 uA lies within 2.8 % of the
transistors' at every corner (model_noise_light row, same run).
