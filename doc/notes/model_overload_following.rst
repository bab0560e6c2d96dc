The model did not follow the transistors through an overload
============================================================

The review (findings 42 and 44) found the model's integrator resting 36 mV
under its rail at ss_hot, held there by a soft clamp, its input rising to
0.90 V where the transistors' reaches 1.78 V, and every card running at
27 C. With the clamps in the schematic (commit d47cf61) we ran the overload
bench's stimulus (a 2 mA burst held 10 us from the dark, photodiode junction
modelled) on the model of commit 4ec6673, with the cards from
``signoff sim signoff/tia.toml model --corner tt,ss_hot -j 2 --schematic``
on that commit, beside the transistors (benches/model/front_overload.sp):

=======  ===============  ==============  ================  ===============
Corner   Recovery, model  Recovery, tr.   pd peak, model    pd peak, tr.
=======  ===============  ==============  ================  ===============
tt       5.76 us          6.84 us         1.010 V           1.131 V
ss_hot   7.36 us          8.89 us         1.115 V           1.209 V
=======  ===============  ==============  ================  ===============

The model recovered 16 to 17 % early, and after the burst its input stayed
near 0.5 V where the transistors' fell to 0.35 V.

Cause
-----

Three parts of the model were wrong under overload:

- The input was the loop's R + L at every current, so pd rose 150 ohm per mA.
  In the transistors the TIA's output reaches its floor near 500 uA, and pd
  then sits on the floor plus the drop across Rf and the clamp, which turns
  on near 350 uA of input current and then rises about 190 ohm per mA. Below,
  the output reaches its ceiling and pd falls with Rf's full 1.5 kohm.
- The sink's current did not depend on its drain. After the burst the sink
  pulls pd down to 0.35 V and leaves saturation: it carries 0.71 mA at tt
  where its gate alone would give 1.3 mA.
- The integrator's output was held, but its input was not. In the transistors
  without an anti-windup, the OTA's two inputs follow outp and outn apart
  through R_int and C_int while int sits on the rail, so after the burst int
  stays on the rail about 0.9 us (tt) until they cross again. The model left
  the rail at once.

Fix
---

Commit e9f6629 gives the model an input law past the TIA's output range, the
larger of the loop's law and the floor's (v_floor plus Rf's drop, the clamp
taking over past i_clamp with the slope r_clamp) and the smaller of the
loop's and the ceiling's, fitted from a sweep of the tia block from -1 to
3 mA. The sink's ceiling scales with its drain, as fitted from a sweep of the
drain in the dcoc block with the loop run out. The integrator's output is
a_int times its input, held within a millivolt at the rails, and its input
winds up while the output is held. The cards carry a .temp line from
SIGNOFF_TEMP, so every deck that reads a card runs at its corner.

On the tree of e9f6629, the same comparison (now the model bench's
model_recover row) read 1.78 % at tt, 1.44 % at ss_hot, 1.53 % at ss_cold and
1.41 % at ff_cold, with pd's peak 22 to 40 mV under the transistors' (the
transistors overshoot on the burst's 200 ps edge; the model's static law
does not). The lead's anti-windup then changed the top of the integrator
(see "The model's integrator wound up where the anti-windup holds it").

The model's output dips to about -0.75 V for half a nanosecond at the burst's
edge, where the transistors' does not. The TIA's distortion term rises with
frequency and is driven by the whole overload there. It has no effect on the
rows and is left as it is.
