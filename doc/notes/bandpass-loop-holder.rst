Band-pass loop bench with the holder closed
===========================================

Failure
-------

With the baseline holder setting the band-pass reference in its loop bench,
pm_bandpass came out as 417 deg at ff_cold (``signoff run
signoff/bandpass.toml``).

Cause
-----

The holder closes a second loop around the (vn, vsum) break, from sh_out to
the OTA's non-inverting input. The loop gain at 100 Hz then carries that
loop's phase, and the unwrapped phase reached the crossing a whole turn away.

Fix
---

The bench keeps the holder for the operating point only, through a 1 GH
inductor with 1 F on vcm_bp, as the channel's stability bench does. pm_bandpass
is 57.1 deg at ff_cold. ``measure::phase_margin`` now fails on a margin past
180 deg, so such a result cannot pass again.
