Resistor guard ring with metal on four sides
============================================

The resistor row and Rz were first generated with metal1 on all four sides of their guard rings (``viagl``, ``viagr``, ``viagt`` and ``viagb`` at 100). DRC then reported mcon spacing (KLayout ct.2, Magic mcon.2) and metal1 width (m1.1) errors at the four corners of each ring.

Cause
-----

The generator draws the contacts of each side over the full side length, so the contacts of two sides meet at every corner closer than 0.19 um, and the metal1 strips leave a notch there narrower than 0.14 um.

Fix
---

The resistor row keeps metal1 on the left and right sides only, and Rz on its left side only. The dummies and the vss tie connect on those sides. The top and bottom sides stay local interconnect, which also lets metal1 links cross them.
