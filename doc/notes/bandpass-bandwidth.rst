Loop bandwidth of the band-pass stage
=====================================

With a Miller capacitor of 3 units Cu (0.36 pF) the closed stage crossed unity loop gain at 119 MHz to 169 MHz at code 7 (``bandpass_loop.sp``), below the 200 MHz that the stage needs, while its phase margin was 83 deg or more. A -10 mV step at code 2 peaked 4.1 ns later than the bare network at tt.

Cause
-----

The capacitor had been sized for a margin that the stage does not need. The added lag grows as the loop bandwidth falls, because the noise gain near 1/(2 pi tau) is about 4.

Fix
---

The Miller capacitor is now one 9.25 um square MIM of about 0.17 pF. The code-7 crossing is 202 MHz to 284 MHz with 61 deg to 69 deg of margin, and the peak comes 0.8 ns earlier. One unit Cu (0.12 pF) was also tried and left 48 deg at ff_hot, so it was not kept. Wider C2 switches were tried as well (9, 18 and 36 um) and made the peak 0.6 ns later, because their junction capacitance loads the node behind R2.
