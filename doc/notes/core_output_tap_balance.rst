Core: the outputs' coupling to the taps balanced, and the input clamps drawn
============================================================================

The post-amplifier pair sits in one row in common centroid (M3 M4 M4 M3).
M3 takes its gate from tap_r and drives outn, M4 takes tap_m and drives outp,
and every drain rises on m3 drops to the output tracks under the R_L heads.
Supply ripple reaches both outputs alike, so it only becomes differential
where the layout treats the two sides differently. An output that couples to
its own pair's gate is part of that pair's own feedback. An output that
couples to the other pair's gate turns common-mode ripple at the outputs into
a difference at the taps. We want each output to see its own gate as the
other output sees its own gate, and the other gate as little as possible,
with the couplings in each pair within 0.3 fF.

Every figure below comes from ``signoff extract signoff/core.toml tia_core``
run in a clean copy of the named commit (``git archive``, then ``make
build``). Each coupling is the sum of every capacitor between the two nets in
build/extracted/tia_core.spice, in either order, and each total is the sum of
every capacitor on the net.

Before
------

On commit 55dd0b1 tap_m ran on one m2 bus along the upper gate bars of all
four cells, from its m3 drop at the left end of the row, and tap_r on a bus
along the lower bars. Every drain drop to either output crossed the tap_m
bus, and the outn track lay between that bus and the outp track. So outp met
its own gate twice (inside M4 and at the crossings), outn met tap_m at the
crossings over both M3 and beside its track, and nothing of outp came near
tap_r.

What was moved
--------------

Commit e3799b7 redraws the pair's wiring. The devices and the floor plan stay
where they were.

* Every cell of the pair has an m2 run on both of its gate bars, so M3 and M4
  carry the same metal. The two M4 join on their lower runs, and the two M3
  by an m4 link under the pair, at the height of the lower bars.
* Each tap rises from its own TIA's tap bar in the gap between M3 and M4 on
  its own side (tap_m on the left, tap_r on the right, 4.4 um from the
  middle), on m4 and then on m3 from just under the link, and lands on the
  upper run of the cell beside it. Neither tap crosses an output, and each
  riser lies between an outn drop and an outp drop, the same distance from
  both.
* On the lower output track outp runs over the two M4 alone and outn over
  each M3 alone, each beside its own gate's upper runs. The upper track joins
  the two outn runs at their inner drops, under the R_L heads.

No output drop now passes over the other pair's gate. The last cross terms
are the ends of the runs and the risers, which are alike on the two sides.

Results
-------

.. list-table:: Extraction of the core, fF
   :header-rows: 1

   * - Figure
     - 55dd0b1
     - d38b1eb (clamps only)
     - e3799b7
   * - C(outp, tap_m)
     - 3.79
     - 3.79
     - 4.29
   * - C(outn, tap_r)
     - 2.87
     - 2.87
     - 4.12
   * - difference
     - 0.92
     - 0.92
     - 0.17
   * - C(outn, tap_m)
     - 1.76
     - 1.76
     - 0.41
   * - C(outp, tap_r)
     - 0.17
     - 0.17
     - 0.45
   * - difference
     - 1.59
     - 1.59
     - 0.05
   * - outp, total
     - 20.40
     - 20.40
     - 19.79
   * - outn, total
     - 21.02
     - 21.02
     - 20.54
   * - tap_m, total
     - 23.56
     - 23.56
     - 21.53
   * - tap_r, total
     - 23.69
     - 23.70
     - 23.90
   * - in, total
     - 29.95
     - 29.95
     - 29.95
   * - ref, total (6.81 of it to pdr)
     - 37.83
     - 37.83
     - 37.83
   * - C(in, main d1)
     - 6.14
     - 6.14
     - 6.14
   * - C(ref, dummy d1)
     - 6.31
     - 6.31
     - 6.31
   * - fb and fbr, each total
     - 4.25
     - 7.09
     - 7.09
   * - C(fb, out_m) and C(fbr, out_r)
     - 1.20
     - 3.65
     - 3.65

Both pairs are now inside 0.3 fF, and the cross terms are a quarter of the
worst one before. The own terms grew by 0.5 and 1.25 fF, since each output
now runs beside its own gate's m2. The inputs' wiring was not touched, so in
and ref read as before.

Two figures are not as close as they were. The outputs' totals are 0.75 fF
apart against 0.62. outn joins two cells at the ends of the row, beside the
vss dummies, and needs the upper track to do it, while outp joins two
neighbours. In uncommitted variants, extracted by the same Magic commands
that signoff uses, a narrower link or shorter outer runs moved the gap by
less than 0.1 fF, and a link on m4 widened it to 1.46 fF. The taps' totals
are 2.4 fF apart against 0.1. tap_r's M3 sit beside the vss dummies, and its
link crosses the four sn drops of M4. By hand, 2.4 fF on a tap of about 114
ohm is a time constant of 0.3 ps, under 0.01 rad of phase between main and
dummy at 3 GHz. No run has checked that figure.

The input clamps
----------------

Each clamp (10 um in two fingers of 5 um, length 0.15) is drawn straight
above its TIA's Cf. It is placed without the m1 frame of the other devices,
to keep fb small. m1 tabs join its two gate contacts to its middle column and
take fb down to the fb run. An m2 strap joins its outer columns (out), and an
m4 riser takes them down to the top plate of Cf, beside the fb riser rather
than over it. Cf and the clamp are placed as mirror images on the main side,
so that the main and the dummy TIA are wired alike. fb and fbr read the same
totals (7.09 fF each). Of the 2.45 fF that the clamp adds between fb and
out, about 2 fF lies between its own columns and gates, as an uncommitted
copy with the m4 riser removed showed in the same Magic extraction.

Simulation
----------

``signoff sim signoff/tia.toml ac psrr --corner tt -j 2 --out
/tmp/layout/sim_tt_COMMIT`` on the extraction, and with ``--schematic`` for
the schematic rows, gave:

.. list-table:: Front end at tt
   :header-rows: 1

   * - Figure
     - 55dd0b1
     - e3799b7
   * - bandwidth, 0 and 500 uA (extracted)
     - 2650.1, 2635.7 MHz
     - 2055.6, 2041.4 MHz
   * - bandwidth, 0 and 500 uA (schematic)
     - 2929.5, 2926.9 MHz
     - 2899.5, 2897.0 MHz
   * - peaking, both photocurrents
     - 0 dB
     - 0 dB
   * - psrr worst, 0 uA
     - -39.84 dB at 2000 MHz
     - -47.19 dB at 0.2 MHz
   * - psrr worst, 500 uA
     - -38.96 dB at 5.3 MHz
     - -38.96 dB at 5.3 MHz
   * - psrr worst of 30 mismatch samples
     - -33.38 dB (0 uA)
     - -34.57 dB (500 uA)

The bench stops at 2 GHz. The band of 5 GHz asked for by finding 40 was not
run here.

The bandwidth fell by a fifth at tt, most of it from the clamps (d38b1eb
alone reads 2059.5 and 2045.3 MHz with the same command). The extracted
response has a shelf near -3 dB between 2 and 2.5 GHz, so a small loss moves
the -3 dB point a long way. At 0 uA the clamps take 0.2 dB at 1 GHz and
0.7 dB at 2.5 GHz on the extraction (-0.37 to -0.57 dB, and -2.92 to
-3.63 dB), of which the schematic alone shows about half. At ss_hot (``ac``
alone, same command) the bandwidth reads 1347.2 MHz at 500 uA against
1445.8 MHz, and the core's own row on ``signoff run signoff/core.toml`` reads
1557.6 MHz against 1697.1 MHz. Every figure stays above its limit (750 MHz,
and 1000 MHz for the stretch), but the plan's budget of an unchanged
bandwidth is not met on the extraction.

The cathode row at tt (``signoff sim signoff/tia.toml cathode --corner tt``)
reads -39.3 dB at 0 uA against -34.3 dB on 55dd0b1.

Checks met on the way
---------------------

``signoff run signoff/core.toml`` on e3799b7 ended in SIGNOFF PASS, with 32
devices and 15 ports matched, no DRC violation in either deck, and the
planted fault unjoined_input_halves caught by LVS. Two drafts failed on the
way, each with its own note: an m1 neck at the clamp's gate contact
(core_clamp_contact_neck.rst) and a short between tap_r and sn at the
right riser (core_tap_riser_short.rst).
