Pole-zero resistors one and a half percent short
================================================

Failure
-------

The first pole-zero chains used units of 0.35 by 95.95 um, sized from
(Rf + Rz) Cf / C2 with the operating-point resistances and the MIM area and
edge terms. The tail deck at tt (schematic, no baseline holder yet) left a
slow tail of the pulse's own sign after a 50-pe event, 0.33 mV at 3 us at
code 7 and decaying with about 3.6 us, so the zero sat about 1.5% faster than
the preamplifier's pole.

Cause
-----

The preamplifier's decay is a little slower than (Rf + Rz) Cf, and each
chain's body capacitance draws part of its current near 1/(2 pi tau_f).
Neither is in the hand sizing.

Fix
---

The unit is 97.1 um long, 1.2% more resistance. The slow tail at 3 us after
a 50-pe event is now +0.029%, -0.004% and -0.033% of the peak at codes 1, 2
and 4 (tt, schematic), well inside the 1% of the undershoot row.
