Servo tail after single events
==============================

Failure
-------

With a leak of 2 nA and a pull-back of 20 nA on a 10 pF hold node, the servo's
loop crossed at 7 to 17 kHz, and a 10-pe event left csa_out 2.5 mV above its
level 25 us later at tt (about 5% of the event's step), and 5.5 mV after a
50-pe event at ff_cold. At 100 kHz these tails added up to a baseline several
millivolts above the idle level.

Cause
-----

While an event holds csa_out below the servo's transition, only the leak acts,
so the sink grows by gm leak T / C over the event's length T, and the loop then
takes that back at its own speed.

Fix
---

The leak is now about 0.7 nA (0.4 to 1.0 nA over corners) and the pull-back
tail about 50 nA (26 to 68 nA), 50 to 80 times the leak, so the loop crosses
at 1.7 to 7.0 kHz with 71 to 85 deg. A 10-pe event leaves 0.8 to 1.3 mV and a
50-pe event 1.2 to 2.0 mV over the five corners (``sim/servo_tail.sp``, plain
runs, band-pass stage extracted).
