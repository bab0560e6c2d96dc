Headroom lost at hot, low-resistance corners
============================================

Failure
-------

The beta multiplier sets its current through a poly resistor, so the bias
currents rise about 1.5 times at 100 C with the low resistor corner. A
headroom run at such corners, in a scratch configuration that includes
signoff/tia.toml and adds them (``signoff sim ... headroom --corner ...`` on
commit d1b66c3, extracted core), found the smallest VDS - VDSAT below the
headroom row's 50 mV:

.. list-table::
   :header-rows: 1

   * - Corner (1.62 V, 100 C, res and cap low)
     - Device
     - Margin
   * - ss
     - bias output MO4 (iped)
     - 6.7 mV
   * - ss
     - post-amplifier tails M5, M6
     - 19.5 mV
   * - ss
     - bias output MO1 (ibc)
     - 45.4 mV
   * - tt
     - bias output MO4
     - 15.7 mV
   * - ff
     - bias output MO4, pedestal sink Mp
     - 22.4, 36.2 mV
   * - ff, 1.98 V
     - pedestal sink Mp
     - 30.5 mV

Cause
-----

Three devices ran out of room as the currents rose. The bias outputs are
4 um long and ran at 0.48 V of overdrive, so their VDSAT was 0.37 V. The
pedestal diode then stood at 1.2 V (0.45 V on its 10 kohm plus its VGS) and
left MO4 almost nothing. The pedestal sink dropped the same 0.45 V under ref,
which sits at 0.63 V at ff and 100 C. The post-amplifier tails, which carry
1.42 mA each there, sat 0.23 V under the pair's sources at ss, because the
tap (at VGS1 + 0.3 (vdd - VGS1)) left too little for the pair's VGS.

Fix
---

- Every PMOS of the bias block is twice as wide (8 um a finger), so VDSAT is
  0.28 V at the hot, low-resistance corner and 0.21 V at tt.
- The pedestal's degeneration is 7.5 kohm instead of 10 kohm. A wider
  pedestal device (40 by 1 um) was tried first and cleared the headroom, but
  it raised the noise at ss_hot from 276 to 302 nA: its Cgs shunts the
  degeneration above about 50 MHz, and the pedestal's own share went from 58
  to 118 nA. The small device is kept.
- The tap ratio is 0.65 (Rb 175 ohm, Ra 325 ohm, the same 500 ohm in all), so
  the tap and the pair's sources sit about 46 mV higher at ss_hot. The gain
  falls by 0.6 dB.

On commit d403eff the smallest margin is 52.1 mV at ss (100 C, low res),
112.7 mV at ff (1.62 V, 100 C, low res), 81.9 mV at tt (1.62 V, 100 C, low
res) and 118.9 mV at ss_hot. The noise at ss_hot is 283.6 nA, against
276.2 nA before the fix. Both hot, low-resistance corners are now crossings
of ``make crossings``.
