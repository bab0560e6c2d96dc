Model bandwidth missed by 12.6 % at tt after the coil-node wire loads
====================================================================

``signoff run signoff/tia.toml`` on commit 95dcb29 failed one row,
model_bandwidth: 12.6 % at tt (model 2329 MHz against 2666 MHz on the
transistors), with 0.05 to 1.8 % at the other corners.

Cause
-----

rx_open had gained wire-load estimates on the coil nodes lm, lr, lp and ln
(20 fF each) and on the pedestal's route at ref (15 fF), but the model
bench's block runs (benches/model/tia.sp, postamp.sp and coil.sp) did not
carry them. The product of the block runs then gave 2400 MHz at tt against
the front end's 2666 MHz. At tt the response lies between -2.7 and -3.0 dB
from 2.3 to 2.7 GHz, where the post-amplifier coil's resonance holds it up,
so 0.15 dB of error there moves the -3 dB frequency by about 13 %. At the
other corners the response crosses -3 dB steeply and the same error
moved the bandwidth by less than 2 %.

Fix
---

The three block decks carry the same estimates as rx_open: 15 fF at ref and
20 fF on each coil node (on lp and lm in the coil run, whose fit then holds
the route beside the coil's own capacitance). ``signoff sim signoff/tia.toml
model --corner tt,ss_hot,ss_cold,ff_cold`` on commit 2f2a45c, which holds
this fix, read a
blocks' product of 2671 MHz against 2666 MHz at tt, and bandwidth errors of
2.2 % (tt), 0.15 % (ss_hot), 0.35 % (ss_cold) and 0.55 % (ff_cold). The
peaking error at ff_cold grew from 0.05 to 0.26 dB (model 1.17 dB against
0.92 dB), within the model_peaking row's 0.5 dB.

A block deck that is written apart from the cell it stands for has to be
changed with it. The wire loads of rx_open and those of the model's block
decks now sit under the same comments, so a search for one finds the other,
and a test (tests/test_model_wire_loads.py) fails when a block deck lacks an
estimate of rx_open under its name and value.
