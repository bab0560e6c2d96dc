Offset loop wound up under overload, and the first anti-windups that failed
=========================================================================

With the input clamps in place (commit d47cf61) a 2 mA burst held 10 us no
longer lifts pd above 1.21 V, but the output still took 8.89 us at ss_hot and
8.45 us at ss_cold to return within 10 mV of its offset after the light
ended (``signoff sim signoff/tia.toml overload --schematic --corner
tt,ss_hot,ss_cold,ff_cold``), against the own row's 8 us. During the burst the
loop asks for more current than the sink can give, so the OTA drives int to
its rail, and after the burst the integrator first has to come back from it.

What did not work
-----------------

We tried four ways of stopping the integrator before settling on the one
that is built. They were run as scratch variants of spice/dcoc.spice and
never committed, so this note gives their mechanisms and no figures.

- **Clamping int alone.** A pair held int at a replica of the sink's gate
  voltage. int stopped, but the OTA then ran open loop, and its two inputs,
  each behind R_int and its capacitor, followed outp and outn apart by the
  post-amplifier's whole swing. After the burst the integrator could not
  turn until the two inputs had crossed again, about one R_int·C_int time
  constant later, so recovery at ss_hot stayed at the row's limit.
- **A switch between the OTA's inputs,** closed while int is held. It did
  keep the inputs together, but it also held them together after the light
  ended, because it opens only once int falls, and int falls only once the
  inputs part. Recovery got slower.
- **A current into the inverting input from vdd,** so that the OTA itself
  holds int at the limit with balanced inputs. At 1.62 V the inputs sit at
  the post-amplifier's output level, 1.5 to 1.6 V during the burst, so the
  PMOS feed had no drain voltage left and int still reached the rail.
- **A resistor as the comparator's load.** The current drawn from the
  non-inverting input then followed the pair's leakage, and the OTA settled
  where the feed first conducted, about 125 mV below the limit: at ss_hot the
  loop would have run out below the 500 uA that the rows need. A resistor
  small enough to cure that put the limit 260 mV above the replica.

The first committed form (commit c2296c1) drew a weak current from the
non-inverting input through two thresholds, with a pair comparing int with
the gate voltage of a 1/16 replica of the sink and a half-tail PMOS load.
It met the row (6.94 us at ss_hot), but the replica's voltage follows the
bias current, which is 1.5 times its nominal value at hot corners with
low-resistance poly: ``signoff sim benches/records/corner_runs.toml headroom
--schematic --samples 0 --corner ss_hot_rclow,ff_hot_rclow`` on c2296c1 read
-35.5 and -33.4 mV of headroom in the PMOS that fed the replica, whose drain
had risen to within 0.12 V of vdd.

Fix
---

The replica now compares currents instead of voltages. Its gate is int and
its drain draws against 45 uA from a PMOS mirror, so its drain (ctl_aw)
stays at vdd until the sink would pass about 800 uA, then falls, opens XMaq
and lets XMai draw on the integrator's non-inverting input. The OTA then
holds int at the limit with its inputs balanced, so neither C_int nor the
input filters carry any memory of the burst, and integration resumes as soon
as the light ends. Below the limit the two thresholds (XMaq's on ctl_aw and
XMai's on gaw) keep the feed off, and the offset row is unchanged (2.66 mV at
tt, 500 uA, 30 samples).

On commit c853adf, ``signoff sim benches/records/corner_runs.toml
headroom overload --schematic --samples 0`` at the four corners and the four
crossings reads:

==============  =================  =================  ===================
Corner          Recovery (us)      Sink limit (uA)    Headroom (mV)
==============  =================  =================  ===================
tt              4.89               820                142.6
ss_hot          7.01               802                119.7
ss_cold         6.04               629                119.7
ff_cold         3.60               978                148.8
ss_cold_rclow   3.88               1169               138.5
ff_hot_rchigh   7.16               771                93.75
ss_hot_rclow    5.23               1237               53.01
ff_hot_rclow    4.48               1225               113
==============  =================  =================  ===================

The sink's limit moves with the bias current (629 to 1237 uA), since the
bias is a beta multiplier and not an absolute current reference; its lowest
value, at ss_cold, keeps 129 uA above the 500 uA that the rows ask for.
The headroom bench skips the comparator's load XMal, which sits in triode
below the limit by design, as it skips the bias start-up switches.
