Linear model of a curved channel
================================

Failure
-------

The model's fine-linearity sweep gave an INL of 0.000% FS at every code and
corner, while the transistors' linearity row gives 0.03 to 0.118% FS (signoff
run), so the sweep said nothing about the channel's linearity. The same run's
model bench held a 25-pe event 1.12% low at ff_hot.

Cause
-----

Every block of the model was a rational function fitted to its AC response at
the operating point, and the peak detector was a straight line through its
held heights. The model therefore had only the small-signal gain and was
linear between its clip levels. In the transistors the gain grows with the
level. Events of 1 to 50 pe at the 50 ns setting show most of it in the
band-pass stage (0.2 to 0.6% from 5 to 50 pe) and about as much again in the
peak detector, with the integrator at ff_hot and the preamplifier at ss_hot
adding 0.25% each (plain runs of the parameter bench, see Static transfer in
the model guide).

Fix
---

The parameter bench now runs those events through the channel in place
(``model/decks/transfer.sp``). A cubic through zero of the sh_out peak against
the charge gives the model's curve at the band-pass output, and a square term
in the held value against the sh_out peak gives the peak detector's. The
detector's gain and track offset come from the same events, because its block
bench with ideal pulses gave a gain 0.2 to 0.3% higher than in place at
ss_cold and ss_hot.

With both curves, the held amplitude of a 25-pe event agreed within 0.00 to
0.60% at the five corners (-0.47% at ff_hot, 0.52% at tt, plain runs of the
model bench), and the model's INL at the 50 ns setting follows the
transistors' (Fine linearity in the datasheet).
