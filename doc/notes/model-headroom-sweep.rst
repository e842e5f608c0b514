Slow DC sweep of the channel
============================

Failure
-------

The first parameter bench swept a DC input current from -20 to 20 uA in
0.1 uA steps on the whole channel to find the follower's headroom. The sweep
took three minutes at tt, most of the bench's time.

Cause
-----

Every point of the sweep started ngspice's dynamic gmin stepping, because the
peak detector's loop does not settle from the previous point's solution.

Fix
---

The headroom now comes from a transient ramp of 0.1 uA/us from -6 to 6 uA
(``model/decks/ac.sp``), slow against the 4.5 us reset decay, so csa_out lags
the current by only 0.45 uA. The clip points are where the slope of fvf_out
against the current halves (``measure::clip_points``). The whole model bench,
the model's builds included, then took 102 s at tt (one ``signoff sim`` run).
