Integrator (integrator)
=======================

The integrator is the first pole of the shaper: R1 from csa_out into node x,
and the C1 bank from x to the supply. R1 is one unit resistor Ru and the bank
holds 7, 14 and 28 unit capacitors Cu on TAU[0], TAU[1] and TAU[2], so
R1 C1 is 20.6 ns times the code at tt, like R2 C2 and R3 C3 of the band-pass
stage. Ru is res_high_po of 0.69 by 43.4 um and Cu is cap_mim_m3_1 of 8.2 um
square.
The schematic is ``design/integrator.sch`` and the subcircuit is
``integrator``.

How it works
------------

Every bank capacitor has its top plate on x. Its bottom plate is switched to
vdd by a pfet_01v8 (6, 12 and 24 um at L = 0.15 um), whose gate is driven by
an inverter from its TAU bit. vdd is the AC ground of the bank.

An off bit leaves its bottom plate floating. The off PMOS switch leaks from
vdd into that plate through its channel and its drain junction, and nothing
pulls the plate down, so an off plate idles at vdd. When x falls by up to
0.33 V in a 50-pe event, the plate falls with it and stays inside the rails.
No keeper is needed, and none loads the plate.

Note that a resistive keeper was tried first (NMOS switches to vss and a weak
PMOS to vdd on each plate). Its 1 to 2 MOhm pulled the floating plates back
during every pulse and made the code-1 time constant 23 ns instead of 21 ns.

An off bit still adds its bottom-plate wire load in series with itself to x,
about 2% of its capacitance, so x carries a constant extra 0.22 pF at tt. The
time constant is therefore 20.0 ns per code plus 4.3 ns at tt, exactly linear
in the code. The Ron of the switches (about 700 Ohm for the smallest at ss) puts
a zero near 270 MHz, far above the shaping band.

Ports
-----

========== ========= ==================================================
Port       Direction Function
========== ========= ==================================================
in         input     csa_out
out        output    x, the input of the fvf
tau0..2    input     shaping code, CMOS levels
vdd, vss   supply    1.62 to 1.98 V
========== ========= ==================================================

Results
-------

From ``sim/blocks/integrator_rc.sp`` on the schematic: a 100 mV step at in,
the time at which out has moved by 1 - 1/e of its step, with 20 fF at out for
the fvf gate.

========= ====== ====== ====== ====== ====== ====== ======
Corner    code 1 code 2 code 3 code 4 code 5 code 6 code 7
========= ====== ====== ====== ====== ====== ====== ======
tt        24.3   44.3   64.3   84.4   104.3  124.4  144.3
ss_cold   29.6   54.5   79.4   104.4  129.3  154.2  179.0
ss_hot    31.5   58.0   84.4   111.0  137.4  163.9  190.2
ff_hot    19.3   34.8   50.3   65.9   81.4   97.0   112.5
ff_cold   18.2   32.8   47.4   62.1   76.6   91.3   105.9
========= ====== ====== ====== ====== ====== ====== ======

All values are in ns. The plate voltages through a 50-pe event at ff_hot are
printed by ``sim/review/plates.sp``.
