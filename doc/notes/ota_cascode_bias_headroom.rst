OTA cascode-gate reference out of headroom at hot, low-resistance corners
========================================================================

``make crossings`` on commit 93df3f7 read a headroom of 22.35 mV at
ss_hot_rclow (ss, 1.62 V, 100 C, low-resistance poly), against the own row's
50 mV, with every locked corner met (119 mV at ss_hot). The device was in
the integrator's OTA.

Cause
-----

The OTA's cascode-gate reference is the PMOS diode XMPC fed by the NMOS
XMB2, a copy of the bias diode. With low-resistance poly at 100 C the bias
block delivers about 1.5 times its current, and the narrow XMPC (3 um by
4 um) then needed 1.35 V of VSG. Its gate node vbc, which is XMB2's drain,
fell to 0.27 V against XMB2's VDSAT of 0.25 V (the device table that the
headroom bench prints at ss_hot_rclow in that run: VDS 0.269 V, VDSAT
0.247 V, 14.9 uA).

Fix
---

XMPC is 4 um wide. ``signoff sim benches/records/corner_runs.toml headroom
--corner tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow,ff_hot_rchigh,ss_hot_rclow,ff_hot_rclow
--samples 0`` reads:

========================  ==========  =============  ==================  ========================
Width, commit             tt (mV)     ss_cold (mV)   ss_hot_rclow (mV)   Smallest, every corner
========================  ==========  =============  ==================  ========================
3 um, 93df3f7             189.5       173.3          22.35 (XMB2)        22.35 mV
4 um, 98b46d0             142.6       119.7          52.4 (core)         52.4 mV, post-amp tails
========================  ==========  =============  ==================  ========================

A wider diode lowers its VSG, which lifts vbc and with it the fold nodes, so
the margin moves from XMB2 to the fold sources at the cold corners (tt and
ss_cold fall from 189.5 and 173.3 mV to 142.6 and 119.7 mV). At 4 um the
smallest margin over the locked corners stays 119 mV (ss_hot, a core
device), and at the crossings it is 52.4 mV in the post-amplifier tails, as
before the new OTA. The OTA's phase margin at tt reads 81.1 degrees
(``signoff sim signoff/tia.toml ota --corner tt`` on commit 98b46d0).
