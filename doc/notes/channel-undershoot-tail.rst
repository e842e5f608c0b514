Undershoot deeper and longer than estimated
===========================================

Failure
-------

After a 50-pe event at code 7 at tt, sh_out undershot its baseline by
44.6 mV (9.7% of the peak) and came back within 1 mV only after 19.1 us
(``make undershoot``, extracted band-pass stage). The review of the first cut
had estimated 38 mV (8%) and about 10 us. At code 2 the undershoot was
16.4 mV against an estimate of 12 mV.

Cause
-----

The estimate was low, and the transistors follow the ideal transfer
function. The review did not give how it was made. An ideal CR-RC2 stage
with tau = 160 ns (code 7 peaks at 320 ns at tt), driven by a step that
decays with 4.5 us, undershoots by 9.9% of its peak at 1.74 us and returns
within 1/460 of its peak (1 mV of a 460 mV pulse) after 19.1 us. This was
computed by integrating the ideal stage numerically. The tail decays with
Rf Cf, so from 45 mV it needs about Rf Cf ln 45, or 17 us, to reach 1 mV.

Fix
---

None in the circuit, which has no pole-zero cancellation. The measured
figures at five corners are given in the guide Limits of use and carried in
the design review (L5) for the datasheet.
