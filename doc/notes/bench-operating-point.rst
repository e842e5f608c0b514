Bench operating point of RESET
==============================

Failure
-------

The first stability run gave a peak-detector loop gain of almost zero at
every frequency.

Cause
-----

The .ac operating point takes the time-zero value of each PWL source, and the
RESET source starts high. With reset asserted, OUT is tied to the shaper
output and the detector loop is not closed.

Fix
---

The RESET and HOLD sources carry ``dc 0`` besides their PWL, so .ac and .noise
see a tracking detector. A transient starts from that operating point and
asserts RESET at time zero, as before. The
detector margin then reads 60 to 64 deg at 0.5 uA.
