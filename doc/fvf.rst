Flipped-voltage follower (fvf)
==============================

The fvf buffers node x of the integrator, so that the band-pass input (R2 and
the C2 bank) does not load C1. The schematic is ``design/fvf.sch`` and the
subcircuit is ``fvf``.

How it works
------------

M1, an nfet_01v8_lvt (40/0.5), follows x with its source on fvf_out. Its
body is tied to its source in an isolated p-well inside a deep n-well on
vdd, so that the body effect costs neither gain nor linearity. M5 feeds 120 uA into the drain
of M1. The shunt device M2 (nfet_01v8, 3/0.5) takes the current of M1 from
fvf_out, and its gate is driven by the drain of M1.

The loop is closed between the ports ``drain`` and ``gate``, which the channel
joins. A MIM of two Cu of area (10.7 um square) from the drain node to vss
sets the dominant pole (see the note on the fvf margin).

The isolated p-well adds a junction from fvf_out to the deep n-well, which
the schematic would not have by itself. The p-well must hold M1 and its body
tap ring, about 13 by 8 um (104 um2, 42 um of edge). At the kit's zero-bias
figure for the p-well to deep n-well diode (1.35 fF/um2 and 0.036 fF/um)
that is 0.14 pF, which the schematic carries as an estimated load (Cdnw)
from fvf_out to vdd. The estimate is high, because the junction sits under
about 1.2 V of reverse bias. At ff_cold, 0.12 pF on fvf_out took pm_fvf in
the channel from 72.8 to 62.5 deg with one Cu of compensation (band-pass
schematic with no wire loads, one ``signoff sim`` run each). The
compensation was then doubled, which gives 60.1 deg at ff_cold with the
estimate and the extracted band-pass input in place (row pm_fvf).

The input window runs from VGS(M1) + VDS,sat(M2) up to VGS(M1) + VGS(M2) -
VDS,sat(M1). The small W/L of M2 raises VGS(M2), which lifts the upper edge
well above vref_csa. The window is about 0.7 V wide at every corner.

The gate of M5 is filtered by a triode nfet (0.42/10, gate on vdd) and 24 Cu
of MIM to vdd, so that the noise of the bias mirror does not modulate the
follower current and appear at fvf_out.

Ports
-----

========== ========= ==================================================
Port       Direction Function
========== ========= ==================================================
in         input     x, from the integrator
out        output    fvf_out, to the band-pass stage
drain      inout     drain of M1, loop-break port joined to gate
gate       inout     gate of M2, loop-break port joined to drain
ib         input     10 uA bias current
vdd, vss   supply    1.62 to 1.98 V
========== ========= ==================================================

Results
-------

From the schematic. The window edges are the input levels at which the
incremental gain falls to 95% of its peak (``sim/blocks/fvf_window.sp``).
The loop is broken at (gate, drain) by double injection, with R2 and 49 Cu at
the output and x fed through R1 with 49 Cu (``sim/blocks/fvf_loop.sp``).

==================== ======= ======= ======= ======= =======
Figure               tt      ss_cold ss_hot  ff_hot  ff_cold
==================== ======= ======= ======= ======= =======
window low (V)       0.714   0.747   0.758   0.683   0.694
window high (V)      1.456   1.538   1.468   1.379   1.455
fvf_out at x = 1 V   0.414   0.359   0.416   0.462   0.404
phase margin (deg)   72.7    73.5    75.7    71.4    69.4
crossing (MHz)       243     250     184     246     331
==================== ======= ======= ======= ======= =======

With vref_csa from the bias block (1.11 to 1.18 V at these corners) the
window leaves at least 0.35 V below vref_csa and 0.26 V above it. In the
channel, where the extracted band-pass input is the load, the stability
bench gives a lower margin, 60.1 to 66.0 deg (row pm_fvf).
