Baseline holder offset under event rate
=======================================

Failure
-------

The first plan of the baseline holder had one resistor-loaded stage (a gain
of about 13) in front of the one-sided push. Worked by hand against the
pile-up target, 10-pe events at 100 kHz at code 7 keep the push off for
about 16% of the time, and the push must then average the leak over the rest
of the time. That moved the baseline down by 0.44 mV at tt and 0.59 mV at
85 C, about half of the 1% window of a 10-pe event, and by 0.89 mV if the
pair left weak inversion.

Cause
-----

The push is exponential in its input, so a push that must rise by a factor
1/(1 - D) needs n U_T ln(1/(1 - D)) more at its input. In weak inversion a
resistor-loaded stage has a gain of its load drop over n U_T, about 13 at
0.45 V, whatever its current.

Fix
---

A second stage with 264 kOhm in each source and 1.4 MOhm loads added a gain
of about 3.5 that rested on a resistor ratio. The rest point no longer comes
from a wider input device: MD is 40 times MC, so MC carries about the leak
with the inputs equal. The loop crossed at 10 to 12 kHz with about 88 deg at
tt (``sim/blh.sp``). The model's fit of the push gave a width of 2.2 mV at
tt, a gain of about 16 ahead of the push rather than the 45 of the hand
estimate. The second stage later lost its source resistors for the pile-up
at ss_hot (note: Servo ramp in the pile-up at ss_hot), and the loop now
crosses at 37 to 45 kHz with 85 deg at tt.
