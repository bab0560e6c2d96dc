Start-up bench: the held copy ran from time 0 at ss_cold
=======================================================

In ``signoff run signoff/tia.toml`` on commit 2f2a45c the startup row passed
at 9.80 us, but at ss_cold the copy that is held at the bias's zero-current
state and then released read a settling time of 0 us. Its log showed the
operating point failing in gmin and source stepping, and ngspice's
transient fallback finding the running state (4.69 mA of supply current at
time 0). The release from zero current, which is what that copy is there to
show, was not simulated at that corner. signoff noted that the operating
point had converged only by the transient fallback. On commit e487717,
before the new integrator, the same bench converged at ss_cold and read
6.86 us.

Cause
-----

The held state leaves most nodes of the front end with no bias current, and
the new integrator adds more of them (the fold, its cascodes and the output
load's filtered gate). ngspice's default of 100 iterations for the operating
point was no longer enough from that state with ``ngbehavior=hsa``, which
the sign-off runs use. Run by hand without hsa, the same deck converged.

Fix
---

The bench raises the operating point's iteration limit (``.option
itl1=1000``), and gives the held copy 1 ms, past any limit, when it already
draws more than 2 mA at time 0, so a copy that was never held cannot pass
again. ``signoff sim signoff/tia.toml startup --corner
tt,ss_hot,ss_cold,ff_cold`` on commit 19d90ab, which holds this fix,
converged at every
corner with no fallback and read, for the ramp and the held copy, 7.02 and
7.31 us (tt), 8.80 and 9.02 us (ss_hot), 9.80 and 7.57 us (ss_cold), and
5.56 and 5.88 us (ff_cold).
