Peak detector: overshoot after reset
====================================

Reset first pulled OUT to ``vss``. On release, the OTA saw the full baseline
as its input error, and M13 charged OUT at up to 50 uA. The loop could not
turn M13 off before OUT passed the pedestal. Only the 2 nA sink could remove
the excess, so at ff_hot OUT drifted down by 9.1 mV between 1.5 us and
100 us after release.

Reset now connects OUT to ``in`` through M19, so OUT is cleared to the shaper
baseline. On release the loop only has to add the few millivolts of the
pedestal. The restart peak now equals the settled pedestal at all four corners,
and the drift over a 100 us wait is 0.1 to 0.44 mV.
