Slow bias start-up with an lvt release device
=============================================

Cause
-----

The device that pulls the start-up node (st) low once the reference runs was
an nfet_01v8_lvt. The start-up current alone lifts the NMOS gate node (ng) to
about 0.45 V, and at that level the lvt device already conducts enough to
hold st near 1.0 V against its weak pull-up. The start-up device then sits
just above threshold and slews the PMOS gate node at about 0.08 V/us, so the
reference took 13 to 17 us to settle at 1.62 V.

Fix
---

The release device is now a regular nfet_01v8, 8 um by 1 um. It stays off at
the 0.45 V set by the start-up current and still carries several times the
pull-up current once ng reaches its running level (0.65 to 0.74 V). Settling
to 2 % of the final ipa current was then 1.9 to 2.9 us after release at every
corner (``signoff sim signoff/tia.toml blk_bias_restart --corner
tt,ss_hot,ss_cold,ff_cold``), and the start-up device carries less than 1 fA
once the reference runs. With the bias resistor later split into two
2.85 um stripes and the block's wire-load estimates added, the same command
on commit 93df3f7 reads 2.86 us (ff_cold) to 4.76 us (ss_cold), with at most
4 fA in the start-up device.
