Model fit with poles in the right half plane
============================================

Failure
-------

With the band-pass stage fitted to a fifth-order denominator from 10 kHz to
100 MHz, the model held 948 mV for a 25-pe event at ss_hot, where the
transistors held 185 mV (``signoff sim signoff/noonshaper.toml model --corner
ss_hot``). The fit itself missed the measured response by less than 1%.

Cause
-----

At codes 2 to 7 the fit placed a pair of poles near 0.05 +- 1.25j per ns,
beyond the top of the fitted band and in the right half plane. They hardly
change the response inside the band, but the discretised filter grows
without bound.

Fix
---

``model/bench.tcl`` now tries a short list of orders and bands for
each block and takes the first fit that is stable by a Routh test
(``measure::stable``) and within 3% of the response. It stops with an error
when none is. At ss_hot the band-pass stage takes the fifth order to 50 MHz
at codes 2 to 5 and to 30 MHz at codes 6 and 7. The model then held 183 mV
there, 0.65% below the transistors.
