Band-pass stage
===============

The band-pass stage (``design/bandpass.sch``, subcircuit ``bandpass``) is the active CR-RC section of the shaper. It takes the follower output at ``in``, differentiates it through R2 and the C2 bank, and integrates it in R3 parallel to the C3 bank around a two-stage Miller OTA. With R2 C2 = R3 C3 = tau and C2/C3 = 7, the stage gives H(s) = -7 s tau / (1 + s tau)^2 around ``vcm``, so a negative-going pulse at ``in`` becomes a positive pulse at ``out``.

How it works
------------

R2 is one unit Ru (res_high_po, W = 0.69 um, L = 44.3 um). R3 is seven such units in series. The C2 bank holds 7, 14 and 28 units Cu (cap_mim_m3_1, 7.55 um square) and the C3 bank holds 1, 2 and 4, each bit selected by ``tau0``, ``tau1`` and ``tau2``. Every tau is therefore 18 ns x code and the ratio C2/C3 is a ratio of unit counts.

The C2 bottom plates sit on ``in``, which is driven at low impedance. Each C2 top plate reaches the node between the bank and R2 through an nfet_01v8 switch (W = 3, 6 and 12 um), so every switch sits at the ``vsum`` DC level with a gate drive of about vdd - 0.25 V. Ron x C of each bit is about 1% of 18 ns. Wider switches were tried and made the stage slower, because their junction capacitance on that node acts against R2.

The C3 bottom plates sit on ``out``. Each C3 top plate reaches ``vsum`` through a small nfet_01v8 switch (W = 1, 2 and 4 um).

An off bit leaves a floating plate. A weak pfet keeper (W/L = 0.42/2) holds an off C2 plate at vdd, from where a -0.25 V pulse cannot take it past a rail. A weak nfet keeper ties an off C3 plate to ``out``, so the off bit carries no charge and its switch sees a negative gate-source voltage.

The OTA has a pfet_01v8_lvt input pair (W/L = 30/0.7) under a 100 uA tail, an nfet_01v8_lvt mirror load (20/0.5), and an nfet_01v8_lvt common-source output (120/0.5) against a 300 uA pfet_01v8 source. The pair needs L = 0.7 um because at L = 0.35 um it has an intrinsic gain near 10 at the 0.2 V to 0.4 V of drain-source voltage that a 0.25 V common mode leaves it. The output stage has the same current density as the mirror load, which keeps the systematic offset below 1 mV. A 0.17 pF MIM (9.25 um square) with a 1.5 kOhm res_high_po zero resistor compensates the OTA for unity feedback.

The non-inverting input takes ``vcm`` through seven units Ru (150 kOhm) and a 3.8 pF MIM to vss, a corner near 250 kHz. This keeps the bias block's noise out of the stage's noise gain, which peaks near 4 at 1/(2 pi tau).

Bias and code 0
---------------

``ib`` ends in a diode-connected nfet_01v8. Its 1:1 copy pulls 10 uA out of the pbias diode through three parallel nfet_01v8 devices gated by ``tau0``, ``tau1`` and ``tau2``. The tail and the output source are 10 and 30 copies of the pbias diode. At code 0 all three gating devices are off, three series pfets pull pbias to vdd, and three series nfets driven by the inverted code bits hold ``out`` at vss. The OTA then draws under 1 nA and the stage cannot oscillate, although C2 and C3 are gone from the loop. Note that ``out`` is 0 V at code 0, not ``vcm``.

Ports
-----

The ports are listed in netlist order.

======== ========= ================================================================
Port     Direction Function
======== ========= ================================================================
in       input     follower output (fvf_out), 0.6 V to 1.0 V, pulses down to -0.25 V
vsum     inout     summing node of R2/C2 and R3/C3, loop-break side y
vn       input     OTA inverting gate, loop-break side x, joined to vsum in the channel
out      output    sh_out, baseline at vcm, drives the peak detector gate (0.2 pF)
vcm      input     vcm_sh, about 0.25 V at high impedance
tau0     input     code LSB, CMOS level
tau1     input     code bit 1
tau2     input     code MSB
ib       input     10 uA sourced into the block
vdd      supply    1.62 V to 1.98 V
vss      supply    ground
======== ========= ================================================================

Every MIM bottom plate carries an estimated wire load of 5% of its value, and ``vsum``, ``out``, the C2 switch node and each bank plate carry an estimated wire load of 5 fF to 20 fF. These stay in the schematic until the block is drawn.

Running the benches
-------------------

Netlist the block from the repository root, then run a deck at a corner::

    mkdir -p $HOME/.xschem
    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
      --tcl 'set top_is_subckt 1; set undo_type memory' -o build/blocks design/bandpass.sch
    tclsh scripts/run_deck.tcl sim/blocks/bandpass_loop.sp ss_hot /tmp/run_bandpass/loop

Each deck includes ``build/blocks/bandpass.spice``. Its figures are listed below.

============================ =================================================================
Deck                         What it runs
============================ =================================================================
``bandpass_loop.sp``         loop gain by double injection at (vn, vsum), codes 1 and 7
``bandpass_code0.sp``        6 us power-up transient at code 0
``bandpass_step.sp``         -10 mV, -250 mV and +25 mV steps at code 2, -10 mV at codes 1 and 7
``bandpass_op.sp``           6 us power-up transient at code 2, supply current and offset
============================ =================================================================

Every step has a 1 ns edge and starts at 300 ns. Every bench drives ``in`` from 1.0 V through 50 Ohm, ``vcm`` from 0.25 V through 20 kOhm and each code pin through 1 kOhm, and loads ``out`` with 0.2 pF.

Results
-------

All figures come from the schematic with estimated wire loads, each deck run once at each of the four corners.

=========================== ======= ======= ======= ======= =====================
Figure                      tt      ss_cold ss_hot  ff_hot  Deck
=========================== ======= ======= ======= ======= =====================
pm_shaper_25_deg            84.5    84.4    85.9    86.0    bandpass_loop
fc_shaper_25_mhz            144     168     116     126     bandpass_loop
pm_shaper_175_deg           64.5    68.5    68.6    61.5    bandpass_loop
fc_shaper_175_mhz           252     284     202     233     bandpass_loop
t_low_25_db                 54.7    57.1    53.0    51.2    bandpass_loop
code0_out_pp_mv             0.0001  0.0001  0.0002  0.0001  bandpass_code0
code0_idd_ua                0.0003  0.0003  0.0008  0.0008  bandpass_code0
step_10mv_peak_mv           25.06   25.23   25.06   24.80   bandpass_step
step_10mv_tpk_ns            39.1    47.5    51.3    31.3    bandpass_step
step_250mv_peak_mv          628.3   632.1   628.9   622.8   bandpass_step
step_250mv_tpk_ns           38.9    47.5    51.1    31.1    bandpass_step
step_linearity_ratio        1.003   1.002   1.004   1.005   bandpass_step
swing_out_max_v             0.879   0.883   0.880   0.874   bandpass_step
swing_out_min_v             0.188   0.188   0.188   0.189   bandpass_step
swing_gain_low_vv           2.50    2.52    2.50    2.47    bandpass_step
step_code1_tpk_ns           21.5    25.5    27.9    17.5    bandpass_step
step_code7_tpk_ns           128.3   158.5   169.1   100.5   bandpass_step
step_code7_undershoot_mv    0.06    0.04    0.06    0.07    bandpass_step
op_idd_ua                   402     378     395     419     bandpass_op
op_offset_mv                0.55    0.40    0.46    0.70    bandpass_op
=========================== ======= ======= ======= ======= =====================

The supply current excludes the 10 uA that the bias block sources into ``ib``. The linearity ratio is the gain per volt of the -250 mV step over that of the -10 mV step. The -250 mV step takes ``out`` to 0.88 V and the +25 mV step takes it to 0.19 V with the same gain within 1%, so the 0.2 V to 0.75 V range holds at ss_cold.

Added lag
---------

The stage peaks later than the bare network. A reference run of the same kit resistors and capacitors around an ideal amplifier, made outside these decks, peaks 18.1 ns and 35.8 ns after the step at codes 1 and 2 (tt) and 23.7 ns and 47.2 ns at ss_hot. The stage therefore adds about 3.4 ns at tt and 4.2 ns at ss_hot at every code, and its mid-band gain is 3% to 5% below 7/e. The Miller capacitor trials put about 2 ns of this on the finite loop bandwidth, and the rest comes from the switch junctions and wire load at the R2 node. You must take this lag into account when the unit RC is set from the channel peaking bench, because it lands on tp_25 at ss_hot.

What was not run
----------------

* The crossing corners (ff_cold_lowrc, ff_cold_low, ss_hot_low) were not run.
* Loop gain at codes 2 to 6, noise, mismatch and the channel benches were not run.
* The OTA's open-loop GBW and second pole were not measured on their own. The closed-stage crossings and margins above stand for them.
* The block is not drawn, so no extracted figure exists.
