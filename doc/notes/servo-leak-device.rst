Operating point lost on the servo's leak device
===============================================

Failure
-------

After the servo's leak was made smaller, the operating point of the channel
needed gmin stepping at ss_cold and ss_hot, and at ss_hot with 2 uA of DC input
current it settled on a state that was not a solution: csa_out at 1.618 V and
the hold node at 0.056 V, with 26 nA flowing into a node that nothing drained.
A transient started from that state left it at once for the real operating
point (csa_out 1.136 V), so every AC and noise figure taken there would have
been wrong.

Cause
-----

The leak was then three nfet_01v8 of 0.42/20 um in series. A single such device
with a 25 nA diode on its gate has no operating point in ngspice at the ss
corners once its drain is within 50 mV of its source (at VDS of 0.1 V and above
it solves). Devices of 0.42/10, 1/20 and 0.42/4 um solve at every corner. Note
that ngspice accepts such a state after its gmin stepping and goes on from it.

Fix
---

The leak is one nfet_01v8 of 1/20 um. ngspice still reaches the channel's
operating point through its dynamic gmin stepping at every corner, as it did
before the servo, and the state it now finds is the true one: the leak and the
pull-back balance, csa_out sits within 12 mV of vref_csa, and the
operating-point table of the servo guide agrees with its open-loop bench within
0.9 mV, with and without 2 uA of DC input current.
