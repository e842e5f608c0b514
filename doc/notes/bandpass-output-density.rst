Output device in triode with a dense mirror load
================================================

Failure
-------

A quieter first stage was first tried by running the mirror load at a high current density (nfet_01v8_lvt 8/0.5 and 8/1 at 80 uA, gm/Id of 7 to 10). M6 had to follow that density to keep the offset small (24/0.5 and 24/1 at 240 uA). At tt the operating point then gave M6 a VDSAT of 0.17 V to 0.23 V against 0.25 V across it, with ``out`` at its baseline.

Cause
-----

The baseline of ``out`` is ``vcm`` (0.25 V) and the swing must reach 0.19 V, so M6 needs a VDSAT near 0.1 V, that is a gm/Id of about 16. A load at the same density has a gm close to the pair's and gives as much noise as the pair. Giving M6 a lower density than the load instead left a systematic offset of -8 mV, because the first stage has a gain of only about 12 at these drain voltages.

Fix
---

The mirror and M6 stay at the low density, and two nfet_01v8 sinks at a large VDSAT take most of the pair current away from the mirror. The mirror then carries 20 uA to 45 uA, its gm is well under half the pair's, and M6 keeps a VDSAT of 0.08 V to 0.12 V over the corners.
