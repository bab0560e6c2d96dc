Cathode path: in and ref loaded unlike in the drawn core
========================================================

Ripple on the photodiode's cathode reaches both TIA inputs as the same
displacement current, through the photodiode into in and through Cdum into
ref, so the front end rejects it only as far as in and ref look alike. On the
extraction of commit dfec103 the row ``cathode`` (differential output per volt
of cathode, worst over 10 kHz to 2 GHz, at most -30 dB) read as follows with
``signoff sim signoff/tia.toml cathode --corner tt,ss_hot,ss_cold,ff_cold --at
iavg=0,500u -j 4``:

.. list-table:: Cathode row on commit dfec103, dB
   :header-rows: 1

   * - Corner
     - 0 uA
     - 500 uA
   * - tt
     - -22.6
     - -24.6
   * - ss_hot
     - -23.3
     - -27.1
   * - ss_cold
     - -22.2
     - -23.9
   * - ff_cold
     - -25.0
     - -26.7

The row ``psrr`` (same command with ``psrr``) read -29.2 and -29.3 dB at
ff_cold, over its limit of -30 dB, and -33.1 to -36.4 dB elsewhere.

Cause
-----

``signoff extract signoff/core.toml tia_core`` gave the inputs very different
neighbours (fF, from build/extracted/tia_core.spice):

.. list-table:: Input capacitance in the extraction, fF
   :header-rows: 1

   * - To
     - in, dfec103
     - ref, dfec103
     - in, fixed
     - ref, fixed
   * - vss
     - 19.32
     - 14.54
     - 20.04
     - 20.65
   * - ibc
     - 0.83
     - 3.22
     - 0.92
     - 1.10
   * - own TIA's d1
     - 5.70
     - 7.88
     - 6.14
     - 6.31
   * - other TIA's d1
     - 0.15
     - 2.24
     - 0.06
     - 0.13
   * - each other
     - 2.77
     - 2.77
     - 2.77
     - 2.77
   * - pdr
     -
     - 6.83
     -
     - 6.81

The main M1 halves took their gates from an m2 bus along their lower bars,
beside the M1 source plate and the substrate ring. The dummy's halves took
theirs from a bus along their upper bars, which ran 0.31 um from the d1 strap
of every half, under the twelve d1 drops to the cascodes and 1 um from the ibc
bus. Both buses ran past all four halves. The d1 nodes swing against the gates
(M1 and M2 are the same size), so each fF to d1 counts about twice, and ref
carried about 6 fF more than in. The path notices far less than that. The path is sensitive to
about 1 fF, as growing Cdum from 8.29 to 8.30 um showed.

Attempts
--------

Three layouts were tried, each rebuilt with ``make -B layout``, extracted as
above and run through the cathode and psrr rows with the commands above. They
were not committed, so only what they showed is kept here, without their
figures.

1. Every half tapped on its lower bar, in and ref on two m4 lanes below and
   above the middle of the M1 source plate. The upper lane (ref) still coupled
   to the d1 strap of every half that it passed, while the lower lane was
   screened by the upper one, and moving the lanes further off the middle
   hardly changed that coupling. The cathode row stayed above -30 dB at
   ss_cold.
2. The same lanes with a vss m4 shield outside each. The coupling to the
   other TIA's d1 fell to about 0.1 fF, and with Cdum grown from 8.29 to
   8.30 um every run met both rows. This is the layout kept.
3. As 2, with in's taps also run up under ref's lane. It matched the inputs'
   capacitance to vss more closely, but read worse than 2 at every corner and
   photocurrent, so its taps were not kept.

Fix
---

Every M1 half is tapped on its lower bar, away from the d1 straps, through a
short m2 run along its own bar and one m3 tap. in and ref join their halves on
two m4 lanes over the M1 source plate, mirror images inside the ring, each
with a vss m4 shield on its outer side, tied to the plate past the other
lane's end. ref runs straight on to the top plate of Cdum. The m3 taps are
0.52 um wide, as wide as their via3 landings, since narrower ones left m3
notches that failed m3.2 in both DRC decks. Cdum is 8.30 um, 142.8 fF at tt,
which with the 6.81 fF between ref and pdr makes 149.61 fF against the
photodiode's 149.65 fF.

With the same commands on commit 75f7542 the rows read:

.. list-table:: Extracted core, dB
   :header-rows: 1

   * - Corner
     - cathode, 0 uA
     - cathode, 500 uA
     - psrr, 0 uA
     - psrr, 500 uA
   * - tt
     - -34.3
     - -34.9
     - -39.8
     - -39.0
   * - ss_hot
     - -31.9
     - -31.9
     - -35.8
     - -35.1
   * - ss_cold
     - -30.8
     - -32.4
     - -36.5
     - -37.4
   * - ff_cold
     - -41.4
     - -35.3
     - -31.2
     - -31.0

``signoff run signoff/core.toml --only drc,lvs`` passes (no violation in the
kit's KLayout deck or in Magic's full rules, 30 devices and 15 ports matched)
and the core keeps its area of 5972.9 um². The inputs cost a little speed:
the ss_hot bandwidth of the row ``ac`` fell from 1464.9 to 1445.8 MHz at
500 uA, ``core_ac`` at ss_hot from 1724.6 to 1697.1 MHz, and the worst noise
rose from 330.45 to 331.37 nA (ss_hot, 500 uA), each on the extracted core with
``signoff sim`` at the four corners on commits dfec103 and 75f7542.

The ss_cold row at 0 uA keeps only 0.8 dB. The rest of the imbalance is in
other nets of the extraction: out_m has 7.67 fF to vss against 6.66 fF on
out_r, and the main d1 has 37.37 fF to vss and 8.66 fF to ibc against 36.38
and 8.27 fF on the dummy's. The 6.8 fF of wiring between ref and pdr also does
not follow the MIM corner, so ref is about 0.9 fF light at the cap-high
corners and 0.8 fF heavy at cap-low. A dummy grown further helped ss_cold at 0 uA and cost ff_cold at 500 uA in
the same measure, so 8.30 um was kept.
