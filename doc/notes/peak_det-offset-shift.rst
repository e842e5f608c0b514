Peak detector: offset that moved with the gate voltage
======================================================

With the load diodes and their mirrors at L = 0.5 um, the pedestal at idle was
about 11 mV, but the offset during an event was several millivolts lower. The
drain of the pull-down M11 sits at the gate voltage of M13, which is near
1.2 V at idle and near 0.6 V while M13 charges OUT. Channel-length modulation
changed the mirror ratio between those two states, so the held value of a
large event lost more than that of a small one. The held error spread over the
input range was 11.6 mV at tt.

M3, M4, M8 and M11 are now 2 um long, and M9 and M10 as well. The spread fell
to 4.7 mV at tt and 5.5 mV at ss_cold, with a gain of 0.990. The lower phase
margin is 62 degrees at tt after the change and at least 60 degrees at every
corner.
