Long records on the behavioural model
=====================================

The Verilog-A model (model/rx_frontend.va) is cheap enough to run patterns and
sweeps that would take too long on transistors. ``make model-records`` makes
the model card at each locked corner with the model bench, runs a long PAM4
eye and a linearity sweep on every card, and writes the tables below into
doc/records/. CI does not run it. Its commands took 1330 s together on 2
cores (their wall times are listed in the tables), 594 s of it the model
cards, whose model bench runs the transistors beside the model.

The target runs these steps in turn:

===============================  ==================================================
Step                             Runs
===============================  ==================================================
model cards                      ``signoff sim signoff/tia.toml model`` at tt,
                                 ss_hot, ss_cold and ff_cold, two at a time, which
                                 leaves each corner's model.inc in
                                 build/records/model/cards/spec/model/CORNER/
transistor THD                   ``signoff sim signoff/tia.toml thd`` at the same
                                 corners (200 uA pp at 100 MHz around 250 uA), and
                                 its deck as thd_points of
                                 benches/records/model_records.toml at 500 and
                                 1000 uA pp around 500 uA
long eye                         benches/records/model_eye_long.sp at each corner
linearity sweep                  benches/records/model_linearity.sp at each corner
                                 and point
tables                           ``benches/records/model_records.py tabulate``
===============================  ==================================================

Each model run has its own folder under build/records/, with a copy of the
corner's model.inc and rx_frontend.osdi, and the ngspice runs go one at a
time. Every generated file names the commit in its first line, and the .rst
files list the commands with their exit status and wall time. A point that
fails is kept in the tables as failed, with its reason, and a missing log or
result file stops the table script with an error.

The figures here come from ``make model-records`` on commit 363854a, whose
circuits and model bench are those of commit 78779ab, the commit of ``signoff
run signoff/tia.toml`` in the datasheet (run A), so it makes the same cards.
Nothing failed.

Long eye
--------

The pattern is PRBS13Q, 8191 symbols built from two periods of PRBS13 taken
in bit pairs and Gray-coded (pamtia/pam4.py). Its longest runs are six equal
symbols at levels 0, 1 and 2 and seven at level 3, against four in the
256-symbol de Bruijn pattern of the model bench. The photocurrent is 200 uA pp around 250 uA with 100 ps
edges at 1.25 GBd. After 1 ns at the average, the pattern's last 64 symbols
are sent and then the whole pattern once, so every measured symbol follows its
true history. The model's offset loop starts settled, from the operating
point.

The eye is folded on the one period. For each sampling offset the samples are
grouped by the symbol sent, and the offset at which the smallest of the three
eyes opens widest is used for the heights and RLM. An eye's height is the
lowest sample of the upper level minus the highest of the lower level there.
RLM follows IEEE 802.3bs clause 120D.3.1.2, with each level taken as the mean
of all its samples at that offset. An eye's width is the span of sampling
offsets around its widest opening over which it stays open, with the edges
interpolated on a scan of 1/256 UI.

.. include:: records/model_eye.rst

The long pattern closes the eyes further than the model bench's de Bruijn
pattern does, to an eye ratio of 0.874 at tt against 0.975, and RLM comes
out 0.006 to 0.007 lower than the bench's figure. The eyes are narrowest at
ss_hot (0.793 UI), where the bandwidth is lowest, and lowest relative to the
swing at ff_cold (ratio 0.853 against 0.969 on the bench's pattern). The
three eyes of a corner differ by less than 0.002 UI in width. On commit
49ad329, before the dampers, the ff_cold eye read 0.812 with the model
peaking 1.18 dB there; the dampers took the peaking out (0.02 dB now) and
the eyes at the four corners now lie within 0.026 of each other. The
second model's eyes are closed further than the first model's were (0.914
at tt in the records made on commit 3bb9224), because its TIA bends and its
distortion rises with frequency, as the transistors' do.

The raw record stays in build/records/model_eye/CORNER/model_eye_long.raw
(vectors time, v(outp) and v(outn)) for the datasheet's plot of the long eye.
eye.txt beside it gives the fold: the time at which the period begins, the
baud rate, the sampling offset used, and the four mean levels.

Linearity
---------

A sine at 100 MHz drives the model at amplitudes of 50 to 1000 uA pp around
averages of 0 to 500 uA. THD counts harmonics 2 to 10 over the last four
periods of a 60 ns run, as the THD row does. Gain compression is the
fundamental's transimpedance at that amplitude against the one at 50 uA pp
and the same average, so a negative value means the gain has fallen. A point
whose trough would take the photocurrent below zero is not physical and is
not run. That leaves 21 points a corner and all of the 0 uA row out.

The CSV files doc/records/model_linearity.csv (amplitude_ua_pp, iavg_ua,
corner, thd_dbc, gain_compression_db) and doc/records/transistor_thd.csv
(three points of the sweep at each corner on transistors, with the core
extracted, beside the model's) are for the datasheet's plots. Both carry a
status column that says why a point has no figure, and a model point more
than 3 dB off the transistors is noted beside it.

.. include:: records/model_linearity.rst

The model's distortion hardly depends on the average photocurrent. Between
125 and 500 uA its THD at 200 uA pp moves by at most 0.1 dB, because the
model's offset loop takes the average out at the input, so both static
curves see the signal alone. At 500 and 1000 uA pp around 500 uA the
model falls within 0.8 dB of the transistors at every corner. At 200 uA pp
around 250 uA, the thd row's point, the model gives 1.3 to 3.6 dB more
distortion than the transistors, more than 3 dB at ss_hot (3.6 dB) and
ss_cold (3.4 dB): near 100 MHz the transistors' HD2 dips where the TIA's and
the post-amplifier's even terms cancel, and the model's rise does not follow
the dip, so it is pessimistic there. The HD2 and HD3 columns of
doc/records/transistor_thd.csv show it: at ss_hot the model's HD2 reads
-47.3 dBc against the transistors' -53.6 dBc, while the two HD3 lie within
1.9 dB. Its THD rises by 6.6 to 7.2 dB from 50 to 100 uA pp, where the
even-order terms lead, and by 14.2 to 15.8 dB from 500 to 1000 uA pp around
500 uA, where the clips take over. At 1 mA pp around 500 uA the gain has
fallen by 1.33 dB at ff_cold, 2.30 dB at tt, 3.13 dB at ss_hot and 4.10 dB at
ss_cold.
