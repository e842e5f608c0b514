Held heights under dark counts
==============================

Failure
-------

The first run of the model's dark-count sweep read 50-pe events 7 to 10% low
at every corner, and 16 to 18 of 20 of them more than 5% low, which looked
like the follower clipping under the pile-up of the pulses. A mean-following
servo gave the same figures, which a range limit would not.

Cause
-----

The sweep released RESET 200 ns after each read and left the peak detector
tracking until the next event 50 us later. Under 12.5 MHz of 1-pe pulses it
held the highest pulse of that time, so the event's height was read from
that level instead of from the baseline.

Fix
---

RESET is asserted after each read and released 200 ns before the next event,
as the function bench does. The events then read 1.2 to 1.8% low on average
with 3.2 to 4.8% rms, and only 1 to 5 of 20 fall more than 5% low.
