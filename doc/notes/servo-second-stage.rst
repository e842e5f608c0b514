Servo stuck with csa_out at its top
===================================

Failure
-------

In the first cut of the baseline servo the second stage took its gates
straight from the first stage's loads. At ss_cold the loop-gain deck settled
with csa_out at 1.52 V, far above vref_csa, and the servo's hold node at
0.07 V, so that the sink ran at its largest current and stayed there. The
operating-point deck of the same netlist found the right state.

Cause
-----

With csa_out far above vref_csa the first stage steers its whole current to
one side, and that side's load rises to vdd. The second stage's tail then
follows that gate to within one VGS of vdd, which leaves the pull-back device
MC no drain voltage under its lvt mirror diode. The pull-back stops exactly
when it is needed, so a second stable state exists, and a power-up could land
in it.

Fix
---

Source followers MFA and MFB (lvt, 25 nA each) shift both first-stage outputs
down by one VGS before the second stage. With ``sense`` forced 0.3 V above
vref_csa, MC keeps at least 569 mV above its VDSAT and pulls the hold node up
to vdd at every corner, both as an operating point and in time
(``sim/blocks/servo_op.sp``, plain runs of the schematic). The hold
capacitor now returns to vdd, so a power-up starts with the sink off rather
than at its largest current, but csa_out can still be driven far above
vref_csa by a large charge of the other sign or a supply transient.
