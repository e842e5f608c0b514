Replica loop of the plain folded cascode
========================================

Failure
-------

The plain folded cascode set its PMOS sources from a replica of one half of
the input stage at 1/30. The replica's source M14 took its gate from the
drain of its cascode M24, a local loop through two devices. The review of the
plan found 25 deg of margin at ss_cold. On the schematic, with the loop broken
at its own port pair in the channel's stability bench, it had 33 deg at
ss_cold.

Cause
-----

M24 carried only 8.3 uA, so the pole at the replica's folding node p1 lay
close to the loop's crossing near 300 MHz.

Fix
---

One pF of MIM from the replica's gate node to vdd moved the crossing to
51 MHz, and the margin to 80 deg at ss_cold and 79.5 deg at worst over the
corners (``pm_replica`` row). The recycling folded cascode that replaced the
plain one has no replica. Its cascoded PMOS diodes form the same kind of loop
at 0.2 mA, broken at the same port pair, with 74 deg at worst
(``pm_recycle``).
