Integrator keeper model bin
===========================

Failure
-------

At ss_cold the channel stopped with "Fatal: Pclm is not positive" in the
pfet_01v8 model of the bank keepers, and the transient was aborted.

Cause
-----

The keepers were drawn at W = 0.42 um and L = 20 um, which falls in a
pfet_01v8 bin whose Pclm is negative at the ss corner. A single-device
operating point at 0.42/20 also failed at ss_cold and ss_hot, while 0.55/20,
0.42/16, 0.42/10 and 1/20 ran at tt, ss_cold, ss_hot and ff_hot.

Fix
---

The keepers are 0.55/20. Their on resistance is 1.4 to 1.9 MOhm over the four
corners, far above the bit impedance at the shaping frequency.
