Common-source preamplifier retired
==================================

Failure
-------

The stretch stage replaced the folded-cascode OTA with one common-source
nfet_01v8 (3,000/0.35 um, 0.82 mA) in a telescopic cascode. IN then rested at
the VGS of that device, 0.53 to 0.66 V over the corners, and a one-sided
servo sank 2.8 to 4.3 uA at IN to place the top of ``csa_out`` at vref_csa.
The channel met both stretch rows with it, but the preamplifier was no longer
the folded-cascode OTA that the specification names, and the chip did not set
the SiPM's bias at its anode.

Its figures, from the last signoff run on it (band-pass stage extracted,
every other block schematic), are the reference for the attempts on the
stretch power:

==============================  ======================================
Figure                          Common-source preamplifier
==============================  ======================================
Power at tt                     2.71 mW (preamplifier 1.506 mW)
Noise at the 50 ns setting      0.0557 pe (tt), 0.0632 pe (ss_hot)
gm of the input device          18.2 mS (tt), 15.6 mS (ss_hot)
tp_25 and tp_50 at ss_hot       70.8 ns, 128.5 ns
tp_175 at ff_cold               227.3 ns
Peaking-time walk, 1 to 50 pe   1.99% (ff_hot)
Fast part of the 1-pe step      33% 5 ns after the charge (tt)
==============================  ======================================

Cause
-----

The route came from the plan of the stretch stage, which offered "an input
stage whose current gives its gm to IN" as a way to the stretch power. A
single common-source input gives all of its current to gm at IN, where a
differential pair spends half of it on the reference side, so it reaches the
same noise at about half the current. It is not an OTA with a reference
input, so IN follows a device's threshold over process and temperature.

Fix
---

The preamplifier is a folded-cascode OTA again, with IN on one input and
vref_in, 50 mV under vref_csa, on the other (preamplifier guide). The servo
now sinks a standing 0.28 to 0.38 uA plus the dark current. The stretch power
stands in the pending list with its figure and the attempts to close it.
