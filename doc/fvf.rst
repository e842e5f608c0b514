Flipped-voltage follower (fvf)
==============================

The fvf buffers node x of the integrator, so that the band-pass input (R2 and
the C2 bank) does not load C1. The schematic is ``design/fvf.sch`` and the
subcircuit is ``fvf``.

How it works
------------

M1, an nfet_01v8_lvt (40/0.5), follows x with its source on fvf_out. Its
body is tied to its source, which assumes an isolated p-well, so that the
body effect costs neither gain nor linearity. M5 feeds 120 uA into the drain
of M1. The shunt device M2 (nfet_01v8, 3/0.5) takes the current of M1 from
fvf_out, and its gate is driven by the drain of M1.

The loop is closed between the ports ``drain`` and ``gate``, which the channel
joins. One Cu from the drain node to vss sets the dominant pole (see the note
on the fvf margin).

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

==================== ======= ======= ======= =======
Figure               tt      ss_cold ss_hot  ff_hot
==================== ======= ======= ======= =======
window low (V)       0.713   0.747   0.757   0.682
window high (V)      1.456   1.540   1.469   1.378
fvf_out at x = 1 V   0.414   0.359   0.416   0.463
phase margin (deg)   70.9    71.6    74.2    69.7
crossing (MHz)       424     440     323     426
==================== ======= ======= ======= =======

With vref_csa from the bias block (1.11 to 1.18 V at these corners) the
window leaves at least 0.35 V below vref_csa and 0.26 V above it. In the
channel, where the band-pass input is the load, the stability bench gives a
lower margin, 57 to 61 deg.
