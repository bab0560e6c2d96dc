Coils of 3 nH earned 5 % of bandwidth at ss_hot
================================================

The first-cut coil was 3 nH, an octagon of 1.875 turns, 502 um across and 30 um
wide, at all four loads. With the core of commit f7e42b3 it lifted the ss_hot
bandwidth from 1293 MHz without coils to 1356 MHz, 5 %, for four 502 um
squares, 1.01 mm² in all. The front end now carries two coils of 5 nH on the
post-amplifier loads, 352 um across, which give 1402 MHz at ss_hot in
0.25 mm². The runs behind both figures are below.

Every run here is a copy of a commit (``git archive``) under build/, changed as
each table says, and run in the copy's root with
``signoff sim signoff/tia.toml ac --corner tt,ss_hot,ss_cold,ff_cold`` unless
another command is named. A shorted coil is a 10 mohm resistor from p1 to p2.
Bandwidths are the lowest of the two photocurrents (0 and 500 uA), and peaking
and rise the highest.

Cause
-----

The pole that sets the ss_hot bandwidth is the TIA input, closed by the TIA's
own loop. A coil cannot reach it. We saved the TIA output (out_m) and the taps
in a copy of commit d29cfc8 whose ac bench also writes
``v(xdut.xopen.xcore.out_m)``, ``v(xdut.xopen.xcore.tap_m)``,
``v(xdut.xopen.xcore.tap_r)`` and the other internal nodes, at ss_hot, tt and
ff_cold, iavg 0 (``signoff sim signoff/tia.toml ac --corner ss_hot,tt,ff_cold``).
The TIA alone is out_m over the photocurrent, and the post-amplifier alone is
(outp - outn)/(tap_r - tap_m).

.. list-table:: -3 dB bandwidth of each stage, iavg 0
   :header-rows: 1

   * - Stage
     - ss_hot
     - tt
     - ff_cold
   * - TIA alone (out_m)
     - 1531 MHz
     - 2042 MHz
     - 2466 MHz
   * - Post-amplifier alone, coils shorted
     - 2090 MHz
     - 2646 MHz
     - 3379 MHz
   * - Post-amplifier alone, 5 nH coils
     - 3066 MHz
     - 3264 MHz
     - 3501 MHz
   * - Front end, coils shorted
     - 1300 MHz
     - 1739 MHz
     - 2187 MHz
   * - Front end, 5 nH coils
     - 1410 MHz
     - 2167 MHz
     - 3066 MHz

To tell the TIA input from its output we added 20 fF at one node at a time in
the same copy (``--corner ss_hot``, iavg 0, 1410 MHz unchanged).

.. list-table:: ss_hot bandwidth with 20 fF added
   :header-rows: 1

   * - Node
     - Bandwidth
     - Change
   * - TIA input (the bench's Cpd, 150 to 170 fF)
     - 1375 MHz
     - -2.5 %
   * - TIA output (Cw_outm, 10 to 30 fF)
     - 1417 MHz
     - +0.5 %
   * - Tap (Cw_tapm, 15 to 35 fF)
     - 1402 MHz
     - -0.6 %
   * - Post-amplifier outputs (Cop and Con, 100 to 120 fF each)
     - 1364 MHz
     - -3.3 %

Capacitance at the TIA output raises the bandwidth, so the TIA loop is
overdamped and its output pole is not the limit. The raw files of the tia_loop
bench at ss_hot on commit d29cfc8
(``signoff sim signoff/tia.toml tia_loop --corner ss_hot``), taken through
``pamtia.measure.tian_loop_gain``, give a loop gain of 10.5 at 10 MHz with its
first pole at 122 MHz, which is the input node. The loop crosses unity at 1.16 GHz with 76 degrees of margin, and
the closed TIA follows near (1 + 10.5) x 122 MHz = 1.4 GHz. Cf adds to the
input's capacitance, multiplied by the TIA's gain.

A coil on a TIA load sits above Ra + Rb (500 ohm), so its zero lies at 27 GHz
for 3 nH, and shorting those coils moved ss_hot by 0.7 %. On the
post-amplifier the load is R_L (330 ohm) with about 200 fF at the output (from
its 2090 MHz with the coils shorted), and 3 nH is too small to shape it. What
the coils can do is flatten the post-amplifier well past the TIA's pole at
ss_hot, and that is what they are sized for.

Fix
---

The sized coil goes on the post-amplifier loads. The TIA loads carry the small
coil_tia of 1 nH, whose resonance stays far above the response (design note
"Coils on the TIA loads lifted the response 1.8 dB at ff_cold"). The
inductance is capped by
peaking at ff_cold, where the TIA is fastest and the post-amplifier's lift
shows in the band. The candidates came from the generator
(``python3 -m pamtia.coil --out build/c.spice --turns T --outer D --width W`` on
commit d29cfc8, which prints each figure). For each inductance we took the
narrowest trace with Q of at least 8.5 at 1 GHz and 27 C, 6 % over the coil_q
row, since a narrower trace carries less Cox.

.. list-table:: Candidate coils, met5 shunted by met4, poly shield, 27 C
   :header-rows: 1

   * - Geometry
     - Ls
     - Cox, Cs
     - Q at 1 GHz
     - Self-resonance
     - Footprint
   * - 1.875 turns, 502 um, 30 um (first cut)
     - 3.01 nH
     - 475, 61 fF
     - 9.04
     - 3.95 GHz
     - 0.252 mm²
   * - 3.875 turns, 331 um, 30 um
     - 3.02 nH
     - 435, 184 fF
     - 8.59
     - 3.67 GHz
     - 0.110 mm²
   * - 3.875 turns, 337 um, 25 um
     - 4.00 nH
     - 410, 128 fF
     - 8.62
     - 3.42 GHz
     - 0.114 mm²
   * - 3.875 turns, 342 um, 23 um
     - 4.53 nH
     - 400, 108 fF
     - 8.56
     - 3.31 GHz
     - 0.117 mm²
   * - 3.875 turns, 352 um, 22 um (chosen)
     - 5.02 nH
     - 405, 99 fF
     - 8.57
     - 3.15 GHz
     - 0.124 mm²
   * - 2.875 turns, 426 um, 22 um
     - 5.01 nH
     - 425, 66 fF
     - 8.61
     - 3.19 GHz
     - 0.181 mm²
   * - 1.875 turns, 674 um, 25 um
     - 5.00 nH
     - 569, 43 fF
     - 8.53
     - 2.86 GHz
     - 0.454 mm²
   * - 3.875 turns, 361 um, 21 um
     - 5.51 nH
     - 407, 90 fF
     - 8.53
     - 3.03 GHz
     - 0.130 mm²
   * - 3.875 turns, 378 um, 21 um
     - 6.02 nH
     - 432, 90 fF
     - 8.64
     - 2.82 GHz
     - 0.143 mm²
   * - 3.875 turns, 402 um, 20 um
     - 7.03 nH
     - 453, 82 fF
     - 8.58
     - 2.58 GHz
     - 0.162 mm²

At 5 nH, 3.875 turns take two thirds of the footprint of 2.875 turns for 13 fF
more, and ``python3 -m pamtia.coil --inductance 5``, which ranks by capacitance
alone, picks the 2.875-turn coil. We keep the poly shield. Without it no
octagon reaches Q 8.3 at 4 nH
(``python3 -m pamtia.coil --out build/c.spice --shield none --inductance 4 --q-min 8.3``
stops with that message), and at 3 nH it needs 598 fF of Cox, on top of the
substrate figures that the kit does not give (doc/notes/coil_substrate_loss.rst).
Q of 8 at 1 GHz costs about 400 fF per port at any of these sizes, which puts
every self-resonance in the table between 2.6 and 4 GHz. The shunt-peaking
rule of thumb (L near 0.4 R_L² C) would ask for 9 nH, whose resonance would
fall inside the band.

Each candidate went in place on a copy of commit d29cfc8:

.. list-table:: ac bench, schematic, lowest bandwidth and highest peaking and rise over 0 and 500 uA
   :header-rows: 1

   * - Coils
     - Area
     - ss_hot
     - tt
     - ss_cold
     - ff_cold
     - ff_cold peaking
     - Rise, worst
   * - None (post-amplifier coils replaced by 10 mohm)
     - 0
     - 1293 MHz
     - 1730 MHz
     - 1445 MHz
     - 2169 MHz
     - 0.00 dB
     - 0 dB
   * - 3 nH first-cut coil (1.875 turns, 502 um, 30 um) at all four loads
     - 1.01 mm²
     - 1356 MHz
     - 1913 MHz
     - 1536 MHz
     - 3869 MHz
     - 0.00 dB
     - 1.84 dB (ff_cold)
   * - the same at the TIA loads only
     - 0.50 mm²
     - 1300 MHz
     - 1752 MHz
     - 1453 MHz
     - 2245 MHz
     - 0.00 dB
     - 0.74 dB (ff_cold)
   * - the same at the post-amplifier loads only
     - 0.50 mm²
     - 1346 MHz
     - 1870 MHz
     - 1522 MHz
     - 2589 MHz
     - 0.00 dB
     - 0 dB
   * - 2 nH (1.875 turns, 397 um, 32 um) at all four loads
     - 0.63 mm²
     - 1329 MHz
     - 1819 MHz
     - 1494 MHz
     - 2377 MHz
     - 0.00 dB
     - 0.03 dB (ff_cold)
   * - 3 nH (3.875 turns, 331 um, 30 um) at all four loads
     - 0.44 mm²
     - 1359 MHz
     - 1932 MHz
     - 1541 MHz
     - 3679 MHz
     - 0.33 dB
     - 2.25 dB (ff_cold)
   * - 4 nH (3.875 turns, 337 um, 25 um) at all four loads
     - 0.45 mm²
     - 1392 MHz
     - 2120 MHz
     - 1594 MHz
     - 3514 MHz
     - 2.47 dB
     - 0.78 dB (tt)
   * - 5 nH (3.875 turns, 352 um, 22 um) at all four loads
     - 0.50 mm²
     - 1439 MHz
     - 3066 MHz
     - 1681 MHz
     - 3331 MHz
     - 4.29 dB
     - 1.43 dB (tt)
   * - the same at the TIA loads only
     - 0.25 mm²
     - 1313 MHz
     - 1813 MHz
     - 1472 MHz
     - 3257 MHz
     - 0.02 dB
     - 2.23 dB (ff_cold)
   * - 5 nH at the post-amplifier, 1.5 nH (1.875 turns, 356 um, 37 um) at the TIA
     - 0.50 mm²
     - 1407 MHz
     - 2191 MHz
     - 1620 MHz
     - 3079 MHz
     - 0.20 dB
     - 0 dB
   * - 3 nH (3.875 turns, 331 um, 30 um), post-amplifier only
     - 0.22 mm²
     - 1348 MHz
     - 1881 MHz
     - 1526 MHz
     - 2753 MHz
     - 0.00 dB
     - 0 dB
   * - 4 nH (3.875 turns, 337 um, 25 um), post-amplifier only
     - 0.23 mm²
     - 1372 MHz
     - 1971 MHz
     - 1562 MHz
     - 3201 MHz
     - 0.00 dB
     - 0.06 dB (ff_cold)
   * - 4.5 nH (3.875 turns, 342 um, 23 um), post-amplifier only
     - 0.23 mm²
     - 1387 MHz
     - 2038 MHz
     - 1586 MHz
     - 3148 MHz
     - 0.00 dB
     - 0.21 dB (ff_cold)
   * - 5 nH (3.875 turns, 352 um, 22 um), post-amplifier only, as committed
     - 0.25 mm²
     - 1402 MHz
     - 2151 MHz
     - 1613 MHz
     - 3062 MHz
     - 0.05 dB
     - 0 dB
   * - 5 nH (2.875 turns, 426 um, 22 um), post-amplifier only
     - 0.36 mm²
     - 1401 MHz
     - 2131 MHz
     - 1611 MHz
     - 3086 MHz
     - 0.00 dB
     - 0 dB
   * - 5.5 nH (3.875 turns, 361 um, 21 um), post-amplifier only
     - 0.26 mm²
     - 1420 MHz
     - 2408 MHz
     - 1645 MHz
     - 2986 MHz
     - 0.72 dB
     - 0 dB
   * - 6 nH (3.875 turns, 378 um, 21 um), post-amplifier only
     - 0.29 mm²
     - 1445 MHz
     - 2564 MHz
     - 1699 MHz
     - 2858 MHz
     - 1.70 dB
     - 0 dB
   * - 7 nH (3.875 turns, 402 um, 20 um), post-amplifier only
     - 0.32 mm²
     - 1507 MHz
     - 2468 MHz
     - 1904 MHz
     - 2702 MHz
     - 2.88 dB
     - 0 dB

A first sweep used the generator's own picks (``--inductance L --q-min 8.5``,
1.875 turns at 2 nH, 2.875 turns from 3 to 6 nH, 3.875 turns at 8 nH) on scratch
copies of the netlists of commit 6a410fa,
through a configuration that includes signoff/tia.limits.toml and lists the
copies, at ss_hot, tt and ff_cold and iavg 0. At all four loads the rise at
ff_cold was 0.03 dB at 2 nH and 1.21 dB at 3 nH, and the peaking 1.69 dB at
4 nH and 8.24 dB at 8 nH. At the post-amplifier loads alone ss_hot reached
1353, 1378, 1409, 1452 and 1682 MHz for 3, 4, 5, 6 and 8 nH, with ff_cold
peaking of 0 dB up to 5 nH, 1.63 dB at 6 nH and 4.10 dB at 8 nH. The table
above repeats the useful ones on copies of d29cfc8.

One geometry at all four loads passes the rise and peaking rows only at 2 nH,
for 3 % at ss_hot in 0.63 mm². A second geometry at the TIA loads (1.5 nH, its
resonance at 6 GHz) adds 0.4 % at ss_hot for another 0.25 mm².

We use 5 nH, 3.875 turns, 352 um across and 22 um wide, on the two
post-amplifier loads. It gives 1402 MHz at ss_hot (8 % over no coils, 3 % over
the first cut's four) and 2151 MHz at tt (24 %), with 0.05 dB of peaking and no
rise at ff_cold, in a quarter of the first cut's area. 5.5 nH would add 1 % at
ss_hot for 0.72 dB of peaking at ff_cold, and we keep that margin for the
coil model and for the extracted core. At ff_cold the chosen coil's lift shows
as a dip of 0.50 dB at 2.0 GHz and a climb back to +0.05 dB at 2.64 GHz, which
lies above the 1 dB edge of the rise row. The self-resonance (3.15 GHz alone)
now sits past the -3 dB point at every corner (3062 MHz at ff_cold), where it
steepens the fall instead of lifting it.

Further bandwidth at ss_hot has to come from the TIA input. On copies of
commit d29cfc8 with the TIA's Cf drawn smaller (``XCf`` of spice/tia.spice,
``signoff sim signoff/tia.toml ac tia_loop noise --corner tt,ss_hot,ss_cold,ff_cold``):

.. list-table:: Cf against bandwidth, schematic
   :header-rows: 1

   * - Cf, coil
     - ss_hot bandwidth
     - ff_cold peaking
     - TIA phase margin, lowest
     - Noise at ss_hot
   * - 3 x 3 um, 5 nH (as committed)
     - 1402 MHz
     - 0.05 dB
     - 75.6 deg
     - 275.0 nA
   * - 2.5 x 2.5 um, 5 nH
     - 1532 MHz
     - 0.73 dB
     - 71.6 deg
     - 272.6 nA
   * - 2 x 2 um, 5 nH
     - 1651 MHz
     - 1.32 dB
     - 68.0 deg
     - 270.7 nA
   * - 2 x 2 um, 4.5 nH (342 um)
     - 1628 MHz
     - 0.53 dB
     - 68.0 deg
     - 270.8 nA

The first cut was sized the same way on copies of commit 87d2188 (2 to 4 nH,
each the geometry of ``--inductance L --q-min 9``), when the core had another
Rf. Its 4 nH coil peaked 3.8 dB at ff_cold, and 3 nH was chosen for that
reason.
