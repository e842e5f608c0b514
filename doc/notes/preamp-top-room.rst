Room at the top of the preamplifier output
==========================================

Failure
-------

At ss_hot, where vref_csa is highest (1.176 V) and vdd lowest, an event that
takes ``out`` 58 mV above vref_csa left the PMOS cascode M4 only 19 mV above
its VDSAT (``sim/blocks/preamp_step.sp``). Widening M4 from 8 to 12 units made
it worse, 12 mV, while the PMOS source M3 kept 122 mV.

Cause
-----

``vcp`` is set by one Ru of drop under a PMOS diode, which fixed the VDS of M3
at about 0.25 V at ss_hot. A wider M4 needs less VGS, so its source rose and
M3 took the room that the lower VDSAT of M4 had freed.

Fix
---

R1 is 0.7 Ru, which leaves M3 a VDS of 0.15 to 0.19 V over the corners. With
M4 at 12 units every device keeps at least 49 mV over the whole range of
``out`` at every corner, 65 mV at the top at ss_hot, and the 50-pe step's
error against the 1-pe step fell from 0.16% to 0.10% at ss_hot.
