PMOS source mirror starved the folded branches
==============================================

Symptom
-------

In the first cut, the PMOS sources M3 and M4 were mirrored from a plain
diode (M14) at 1/87 of their width. ``preamp_op.sp`` showed 0.72 mA in M3
at ss_cold instead of 0.87 mA, while the tail gave 1.26 mA. Only 85 uA was
left in each folded branch, so the output could sink at most 0.17 mA. A
50 pe event needs about 0.35 mA at ss_cold (8 pC over the 22 ns closed-loop
time constant) for the loop to stay linear.

Cause
-----

The diode ran at a VDS equal to its VSG (about 1.1 V) while M3 ran at
0.2 V. At L = 0.5 um that difference alone moved the current by about 17%,
and the folded-branch current is the small difference of two large
currents.

Fix
---

M14 is now cascoded by M24, whose gate is ``vcp`` like the main cascodes,
so M14 sees the VDS of M3. ``vcp`` comes from its own branch (the dense
diode M26 and one Ru), and the ratio is now 1/77. The folded branches carry
0.15 to 0.23 mA over the four corners, the supply current at tt is
1.586 mA, and the 50 pe linearity error is 0.064% or less
(``preamp_step.sp``).
