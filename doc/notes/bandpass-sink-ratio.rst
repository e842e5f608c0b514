Starved mirror with sinks on a narrow bias diode
================================================

Failure
-------

The first cut of the noise redesign biased the two sinks (Msk1, Msk2, W/L = 7/2) from an ``ib`` diode of W/L = 1/2. The sinks took 91 uA of the 120 uA on each side at tt, not the 70 uA their width ratio gives, and the mirror load fell to 13 uA at ss_cold and rose to 43 uA at ff_hot. The offset moved from -2.2 mV to +2.1 mV over the corners.

Cause
-----

The 1 um wide diode has a higher threshold than the 7 um sinks (narrow-width effect), and its drain sits at its own VGS of about 0.95 V while the sinks sit at about 0.6 V. Both errors depend on the corner, and the mirror current is the small difference between the pair current and the sink current, so it moves far more than either.

Fix
---

The diode and its 1:1 copy are now W/L = 2/4 and the sinks W/L = 14/4. The mirror current is 21 uA at ss_cold, 34 uA at tt and 43 uA at ff_hot, and the offset at ``bandpass_op.sp`` is within 0.8 mV except at ff_hot (-2.1 mV). If you change the tail or the sinks, check the mirror current at ss_cold before anything else.
