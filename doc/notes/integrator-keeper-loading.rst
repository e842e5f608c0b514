Integrator keepers loading the bank
===================================

Failure
-------

With NMOS bank switches to vss and a weak PMOS keeper (1 to 2 MOhm) on each
bottom plate, ``sim/blocks/integrator_rc.sp`` at tt gave a code-1 time
constant of 22.9 ns and a code-4 one of 79.0 ns, against 17.9 ns per code at
code 7. The excess did not follow the size of the off bits.

Cause
-----

An off plate floats with x, and its keeper pulls it back towards vdd during
the pulse. The current of the keeper flows through the off capacitor into x,
so every off bit loads x through about 1 MOhm. Removing the keepers in a copy
of the netlist cut the code-4 time constant by 5.5 ns.

Fix
---

The bank is switched to vdd by PMOS switches and has no keeper. The leakage of
an off PMOS switch holds its plate at vdd, and the plate only swings down
with x, so it stays inside the rails. The time constant is now 17.35 ns per
code plus 4.0 ns at tt, linear in the code.
