Output mirror noise of the folded cascode
=========================================

Failure
-------

The first plain folded cascode gave 0.073 pe of noise at ss_hot (channel
noise bench, schematic), over the 0.07 pe stretch row. At 2.5 MHz the
output mirror M9, M10 (100/1 um at 0.23 mA) put 17.9 nV per root Hz on
``out``, against 23.5 nV from the input pair (``sim/blocks/preamp_noise.sp``
at ss_hot).

Cause
-----

Every noise current of a folded cascode reaches ``out`` with a gain of one,
so the mirror's devices count as much as the input pair's, scaled by their
gm. A 50/2 um mirror, with a VDSAT near 0.3 V, still gave 12.1 nV, more than
its gm of 1.5 mS suggests.

Fix
---

M9 and M10 each got a source resistor of res_high_po. With 1 kOhm the mirror
fell to 2.9 nV, but the drop doubled with the current in a large event and
left M10 with 2.5 mV of margin at the low end of ``out`` at ss_hot. With
0.5 kOhm and 1.5 Ru above the vcn diode the mirror gives about 8 nV, every
device keeps at least 45 mV of margin over the range of ``out``, and the
channel's noise at ss_hot is 0.062 pe.
