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

Source followers MFA and MFB (25 nA each) shift both first-stage outputs down
by one VGS before the second stage. MC keeps at least 0.15 V across it with
csa_out at its top, and the power-up runs at ss_cold and ff_hot reach
vref_csa from the largest sink current.
