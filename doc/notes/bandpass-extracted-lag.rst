Peaking margins lost on the extracted band-pass stage
=====================================================

Failure
-------

With the band-pass stage simulated from its extracted layout, tp_25 at
ss_hot rose from 72.2 to 79.0 ns (limit 80) and tp_50 at ss_hot from 129.1
to 138.9 ns (limit 140), and pm_fvf fell to 49.0 deg at ff_cold
(``signoff run signoff/noonshaper.toml``, every row at five corners).

Cause
-----

The extracted stage is slower than its schematic. Its loop crosses about 30%
lower, mostly from the wiring on ``n1`` and ``out``, and Magic adds about
5.6% in parallel with every C2 and C3 bit and Cc. Without those bank
capacitors the extracted stage still gave tp_25 = 76.7 ns at ss_hot, so most
of the added lag comes from the wiring. fvf_out also carries the bottom
plates of the C2 bank and the p-well junction of the follower, which the
schematic did not have before.

Fix
---

Rz grew from 9 to 12.5 um (0.58 to 0.78 kOhm), so the zero cancels more of
the input pole, and the fvf compensation grew from one to two Cu of area. On
the extracted stage tp_25 is now 72.1 ns and tp_50 130.8 ns at ss_hot, tp_175
231.0 ns at ff_cold, and pm_fvf 60.1 deg at ff_cold. An Rz of 11 um was also
tried and left tp_50 at 134.3 ns at ss_hot, 4% under its limit.
