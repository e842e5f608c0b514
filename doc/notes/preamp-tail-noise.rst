Tail bias noise at the output
=============================

Symptom
-------

With the tail raised from 1.16 mA to 1.52 mA and the input pair widened to
3,000 um, ``preamp_noise.sp`` gave 38.1 nV per root Hz at ``out`` at 2.5 MHz
and tt, against 35.2 before, although the input-pair gm had risen from 13.0
to 17.1 mS. The ``ib`` diode M12 was the largest single contributor, at
20 nV per root Hz, more than either input device.

Cause
-----

The tail mirrors M12 at 150 times, so the noise of M12 and of the ``ib``
current reaches the tail 150 times larger. That current is common mode and
should cancel at ``out``. It does not, because M2's gate sits on ``vrf``,
which is held only by the 40 pF of the vref filter, and M2's Cgs lets the
tail node move it. M1's gate sits on the 320 pF of the SiPM. The pair
therefore turns part of the tail noise into a differential current. With a
1 nF test capacitor on ``vrf``, the M12 contribution disappeared from the
list of the largest sources and the total fell to 27.6 nV per root Hz.

Fix
---

The tail gate is now ``vbn``, fed from ``ib`` through one Ru (R30) and held
by a 20 pF MIM (C4), a time constant of about 0.4 us. The tail group (M11,
M12 and R30) now gives 2.9 nV per root Hz at ``out`` at 2.5 MHz and tt, and
the total is 32.3 nV per root Hz with the final sizes. ``preamp_noise.sp``
prints the tail group as ``tail_2m5_nv``.
