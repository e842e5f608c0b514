Preamplifier margin with the servo in the loop
==============================================

Failure
-------

With the baseline servo in the channel, the stability bench printed no figure:
the preamplifier's loop gain at the (inm, IN) break was not positive at 100 Hz,
so the phase-margin measurement refused it.

Cause
-----

The servo takes csa_out and sinks current at IN, so its path from csa_out back
to IN crosses the preamplifier's break. Below a few kHz the servo's integrator
dominates that loop and turns its phase by 90 deg.

Fix
---

The stability bench closes the servo at DC through a bench-only 1 GH inductor
and holds its gate with 1 F for AC, so that the preamplifier's break sees the
preamplifier alone. The servo's own loop is judged by its own bench
(``sim/servo.sp``, row pm_servo). The model's parameter decks hold the servo
the same way for the preamplifier's response.
