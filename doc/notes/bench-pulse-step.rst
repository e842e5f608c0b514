Long time step over the charge pulse
====================================

Failure
-------

The late-event bench (a 1-pe event 100 us after reset) held 0.008 mV where the
same event 200 ns after reset held 5.6 mV.

Cause
-----

The 100 us transient ran with a 20 ns maximum step, and the SiPM source gives
no breakpoint at its start. The simulator stepped over the 2 ns charge pulse,
so almost no charge reached the preamplifier.

Fix
---

A dummy PWL source in the deck places breakpoints from the start of the pulse
to 20 ns after it, so the step is cut back through the pulse. The late event
then holds 5.4 mV at ff_hot.
