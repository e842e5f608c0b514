Rounding in padded filter sections
==================================

Failure
-------

When the model's rational sections grew from fourth to fifth order, the tests
of the reset decay (a first-order section) and of a fifth-order section of
five equal poles failed in both simulators. The decay reached 1/e at the
wrong time, and the section's step missed its analytic value by 46%.

Cause
-----

The bilinear transform multiplied every section by (1 + 1/z) to the full
order, so a first-order section carried four zeros and four poles at
z = -1 that cancel only in exact arithmetic. In the direct form, a cluster of
equal roots moves by about the rounding error to the power of one over its
multiplicity, so the cancellation failed. Five equal poles near z = 1 show
the same effect.

Fix
---

Each bank is discretised at its own order, the highest power that has a
non-zero coefficient. The decay test passes again, and the section tests
use four equal poles (3.4e-5 of the step) and five distinct real poles
(9.3e-5 of the step, against their partial fractions). The fitted sections
of the channel have at most two poles near z = 1, and a fifth-order band-pass
fit runs within 2e-8 of the same filter in extended precision.
