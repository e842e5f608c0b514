Peaking windows at both ends of the RC spread
=============================================

Failure
-------

With the corner ff_cold (ff, 1.98 V, -40 C, res and cap low) in the corner
set, the channel gave tp_175 = 200.7 ns and tp_150 = 177.7 ns, below their
windows of 210 and 180 ns, while tp_25 at ss_hot was 78.3 ns against its
80 ns limit (``sim/peaking.sp`` through ``signoff sim``).

Cause
-----

The unit RC spreads from 0.73 (ff_cold) to 1.32 (ss_hot) of its typical
value, and at code 1 the peaking time is mostly the input lag Cd (Rs + 1/gm),
about 36 ns at ss_hot. A longer unit RC helps tp_175 at ff_cold by 1.55 ns per
percent and costs tp_25 at ss_hot 0.54 ns per percent, so no unit RC meets
both rows.

Attempts
--------

1. Unit resistor 5% longer, with no other change: tp_25 at ss_hot 81.0 ns,
   tp_175 at ff_cold 208.4 ns. Both rows missed.
2. Fixed zero Rz Cf in the preamplifier feedback (Rz = res_high_po
   5.73 um by 9 um in series with Cf), unit RC unchanged: tp_25 at ss_hot
   fell from 78.3 to 62.9 ns and tp_175 at ff_cold from 200.7 to 195.4 ns.
   tp_175 still missed.
3. The same zero with the unit capacitor grown from 7.55 um to 8.2 um
   square (unit RC 20.6 ns at tt instead of 17.4 ns): tp_25 72.2 ns at
   ss_hot, tp_175 223.8 ns at ff_cold, tp_50 129.1 ns at ss_hot against its
   140 ns maximum. Every row met with at least 6.5% of margin.

Fix
---

Attempt 3 is the design. The zero is made of res_high_po and MIM, so it
follows the unit RC: it is longest at ss_hot, where the input lag is worst,
and shortest at ff_cold, where it would otherwise shorten tp_175. The larger
Cu was chosen over a longer Ru because the shaper's resistor noise then falls
as 1/sqrt(Cu). Noise at code 2 went from 0.076 to 0.071 pe rms at ss_hot.
