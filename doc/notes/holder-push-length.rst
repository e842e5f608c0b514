Holder's hold node loaded by a short push device
================================================

Failure
-------

When the holder's second stage lost its source resistors, MC and MD were also
cut to 1 um so that their gates would add no pole near the faster crossing.
The model bench then stopped at three corners, with the holder's vcm filter
3.15% off its one-pole fit at tt (signoff run, model bench).

Cause
-----

A 1 um MC has a low output resistance, about 100 MOhm at the push current,
which against 14 pF is a resistive part of the hold node's impedance near
1 kHz. The hold node is meant to be a pure integrator.

Fix
---

MC is 1/4 um again, whose gate is small anyway, and only MD is short, 10/1 um,
which keeps the W/L ratio of 40 that places the rest point. The fit then holds
within 1% at every corner and the loop crosses at 16 to 81 kHz with at least
84.9 deg (signoff run).
