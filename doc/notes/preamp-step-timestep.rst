False nonlinearity from the transient step
==========================================

Symptom
-------

``preamp_step.sp`` first reported the 50 pe step 0.21% larger per pe than
the 1 pe step at tt. The error was already there 20 ns after the event, on
``fb`` as well as on ``out``, and the 50 pe response showed no lag behind
the 1 pe one.

Cause
-----

The run allowed a 0.5 ns step. The SiPM current rises with a 1 ns time
constant, and the timestep control picked different points for the two
amplitudes, so the charge that the integration delivered into ``fb``
differed by 0.2%.

Fix
---

The bench holds the step at 0.05 ns for the whole 500 ns run. The error
fell to 0.014% at tt and did not change at 0.025 ns. ``preamp_gain.sp``
uses the same step.
