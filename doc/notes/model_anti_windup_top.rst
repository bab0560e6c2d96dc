The model's integrator wound up where the anti-windup holds it
==============================================================

After the anti-windup in dcoc (main at caa1b45) was merged,
``signoff sim signoff/tia.toml model --corner tt,ss_hot -j 2 --schematic`` on
the merge (commit 2fa06eb, with the OTA's inputs added to the dcoc run's
saved vectors) read a recovery of 5.81 us on the model against
4.89 us on the transistors at tt (model_recover 19.0 %, just under its 20 %),
and stopped at ss_hot with "dcoc drain sweep: the gate left the OTA's upper
rail".

Cause
-----

The anti-windup draws on the integrator's non-inverting input once int
reaches its limit, so the OTA holds int there with its inputs together and
integration resumes as soon as the light ends. The model still let its OTA
input wind up at the top, as without an anti-windup, and so waited about
0.9 us on the limit after the burst. The limit also moves with the drive:
in the dcoc block run at ss_hot int reads 1.418 V with 0.14 V of output
difference and 1.486 V with 2.4 V, far beyond anything that the front end's
output can give. The bench took the highest reach of the run as the rail,
and expected the gate to stay on it while the drain sweep changed the drive.

Fix
---

Commit 4b4c847 takes the integrator's top from the dcoc block run at the
output difference where the model's own chain clips (0.53 to 0.63 V over the
corners), and sets anti_windup when the OTA's input difference there is
under a tenth of that drive (0.11 to 0.23 mV, against the whole drive
without an anti-windup). With anti_windup the model draws on its OTA input
at the top instead of letting it wind up. The sink's drain sweep is fitted
with the gate wherever it lies. At tt the model's top is 1.3496 V, where
the transistors' int sits at 1.3497 V during the burst.

On commit 8016a44, ``signoff sim signoff/tia.toml model --corner
tt,ss_hot -j 2 --schematic`` and the same at ss_cold and ff_cold read
model_recover 0.06 % (tt), 0.31 % (ss_hot), 0.70 % (ss_cold) and 0.75 %
(ff_cold), with recoveries of 3.60 to 7.01 us on the transistors.
