Bias filter resistor
====================

Failure
-------

The first noise filter on the bias mirror gate used a pfet_01v8 in triode,
gate on vss, as its resistor. The channel's operating point at tt then showed
the mirror gate at 0.52 V and the filtered gate at 0.71 V, the preamplifier
tail at 0.14 mA instead of 1.16 mA, and a 1-pe peak of 1.9 mV at sh_out.

Cause
-----

The PMOS mirror gate sits one VSG (about 0.9 V) below vdd, so a PMOS with its
gate on vss sees a VSG of only 0.9 V there. With the threshold of a long
pfet_01v8 near 1 V it stays in subthreshold, and the gate leakage of the
filter capacitor then sets the voltage of the filtered node.

Fix
---

An nfet_01v8 (0.42/10) with its gate on vdd serves as the resistor in both the
bias block and the fvf. Its VGS of 0.9 to 1.0 V keeps it in triode at every
corner. The filter capacitor is 24 Cu of MIM to vdd, so that vdd noise moves
the gate with the sources.
