Code-1 peaking time at ss_hot
=============================

Failure
-------

The first cut of the channel gave tp_25 = 83.6 ns at ss_hot against a limit
of 80 ns (``sim/peaking.sp``), while tp_175 at ff_hot had only 21 ns above its
210 ns minimum, so the unit RC could not simply be cut.

Cause
-----

At code 1 the peaking time is mostly lag: 16 ns from 50 Ohm and 320 pF, about
Cd/gm from the closed preamplifier (input gm 11.4 mS at ss_hot), 3 to 4 ns
from the band-pass stage and the constant load of the off C1 bits. A change
of the unit RC moves tp_25 by only 0.15 ns per percent.

Fix
---

The preamplifier input pair runs at 1.62 mA (gm 16.3 mS at ss_hot), which cut
tp_25 at ss_hot by 3.7 ns, and the C1 bank lost its keepers. The unit
resistor was then shortened by 2%, leaving tp_25 at 78.3 ns (ss_hot) and
tp_175 at 218.4 ns (ff_hot).
