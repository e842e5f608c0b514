Tracking lag of the peak detector counted twice
===============================================

Failure
-------

The model held a 25-pe event 1.95% low at ff_hot, against the 2% of the
model row, and 0.4 to 1.0% low at the other corners (signoff run of the
model bench).

Cause
-----

The peak detector's gain came from the held heights of CR-RC2 pulses, which
already include the lag of its loop. The model then passed the shaper output
through its own first-order follower (pd_track_ns, about 8.6 ns), which lost
another 0.8% on the 100 ns peak. The shaper part of the model was 1.4% low
at ff_hot, of which 0.85% is the transistor chain's own gain growth from
2.5 pe to 25 pe, which a linear model cannot follow.

Fix
---

The held heights are now fitted against the peak that the model's follower
reaches on the same measured input pulses (``measure::tracked_peak``), so the
lag is counted once. The model row at ff_hot fell to 1.12%.
