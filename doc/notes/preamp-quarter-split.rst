Uneven quarters of the recycling input
======================================

Failure
-------

In the first recycling folded cascode, with 0.35 um input quarters on a
0.81 mA tail, each branch carried 95 to 150 uA instead of the 200 uA that
K = 2 gives with an even split (``sim/blocks/preamp_op.sp``). A 100-pe event
with GAIN = 1 then turned a branch off for so long that its peaking time
moved by 3.24% at ss_cold, over the 3% of the gain1 row.

Cause
-----

M1 and M2 have their drains on the folding nodes, about 1.57 V at tt, while
M1A and M2A have theirs on the PMOS diode nodes, about 0.77 V. At 0.35 um the
higher drain took 26% more current at tt. The branch is twice M1A's current
less M1's, so it lost three times the imbalance.

Fix
---

The quarters are 0.5 um long, which cut the imbalance to 12 to 26% over the
corners, and the tail grew to 0.92 mA. The branch now carries 150 to 191 uA
and the gain1 walk is 0.76% at worst (ss_cold).
