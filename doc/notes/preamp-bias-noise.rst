Bias noise of the common-source preamplifier
============================================

Failure
-------

The first cut of the common-source preamplifier gave 0.0685 pe rms at ss_hot
and 0.0612 pe at tt (``sim/noise.sp``, plain runs of a scratch channel with the
band-pass stage extracted), against 0.0655 and 0.058 pe for the folded cascode
it replaced. A per-device breakdown of the .noise run at ss_hot put the largest
preamplifier sources in its bias: the replica's sink M13 (162 uV at sh_out),
the ``ib`` diode M12 (158 uV), the cascode bias sink M25 (95 uV), the gate
filter resistor (79 uV) and the replica M14 (66 uV), against 110 uV for the
input device M1.

Cause
-----

The PMOS source M3 mirrors its 10 uA replica 81 times, and its whole current
noise reaches ``out``, because there is no second input device to cancel it as
the differential pair's tail did. One Ru and 20 pF on its gate (a 380 kHz
corner) left too much of the mirror's noise in the shaper's band. The cascode
gates moved M3's and M1's drains, and their finite output resistance turned
that into current.

Fix
---

The source gate is filtered by 20 Ru and 40 pF (about 9 kHz, the MIM returned
to vdd), and each cascode gate by 2 Ru and 10 pF. The same breakdown then puts
126 uV in the whole preamplifier, 110 uV of it in M1, and the channel gives
0.0630 pe at ss_hot and 0.0555 pe at tt.
