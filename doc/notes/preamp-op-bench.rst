Operating-point bench stopped on an undefined vector
====================================================

Symptom
-------

``preamp_op.sp`` printed its figures, but ``run_deck.tcl`` reported the
bench as failed at every corner, with ``Error: RHS "sat_margin * 1e3"
invalid`` in ``stderr.log``.

Cause
-----

The deck computed ``sat_margin_mv`` from the saturation margins and then
tried to compute it a second time from a vector ``sat_margin`` that does
not exist. ngspice reports that as an error, and ``run_deck.tcl`` now treats
any error in ``stderr.log`` as a failed run.

Fix
---

The second assignment is removed. The deck runs cleanly at tt, ss_cold,
ss_hot and ff_hot.
