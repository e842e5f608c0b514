Band-pass stage
===============

The band-pass stage (``design/bandpass.sch``, subcircuit ``bandpass``) is the active CR-RC section of the shaper. It takes the follower output at ``in``, differentiates it through R2 and the C2 bank, and integrates it in R3 parallel to the C3 bank around a two-stage Miller OTA. With R2 C2 = R3 C3 = tau and C2/C3 = 7, the stage gives H(s) = -7 s tau / (1 + s tau)^2 around ``vcm``, so a negative-going pulse at ``in`` becomes a positive pulse at ``out``.

How it works
------------

R2 is one unit Ru (res_high_po, W = 0.69 um, L = 43.4 um, about 21.0 kOhm at tt). R3 is seven such units in series. The C2 bank holds 7, 14 and 28 units Cu (cap_mim_m3_1, 7.55 um square) and the C3 bank holds 1, 2 and 4, each bit selected by ``tau0``, ``tau1`` and ``tau2``. Every tau is therefore 17.4 ns x code at tt and the ratio C2/C3 is a ratio of unit counts.

The C2 bottom plates sit on ``in``, which is driven at low impedance. Each C2 top plate reaches the node between the bank and R2 through an nfet_01v8 switch (W = 3, 6 and 12 um), so every switch sits at the ``vsum`` DC level with a gate drive of about vdd - 0.25 V. Ron x C of each bit is about 1% of 18 ns. Wider switches were tried and made the stage slower, because their junction capacitance on that node acts against R2.

The C3 bottom plates sit on ``out``. Each C3 top plate reaches ``vsum`` through a small nfet_01v8 switch (W = 1, 2 and 4 um).

An off bit leaves a floating plate. A weak pfet keeper (W/L = 0.42/2) holds an off C2 plate at vdd, from where a -0.25 V pulse cannot take it past a rail. A weak nfet keeper ties an off C3 plate to ``out``, so the off bit carries no charge and its switch sees a negative gate-source voltage.

The OTA
-------

The OTA is sized for noise. Its own noise reaches ``out`` through the noise gain 1 + Zf/Zin, which is near 4 at 1/(2 pi tau) and stays above 1 up to the loop crossing, so the input-referred noise of the first stage sets most of the stage's share.

The input pair is pfet_01v8_lvt (W/L = 90/0.5) under a 240 uA tail, so each side carries 120 uA at a gm of about 1.3 mS. The pair's drains go to two nfet_01v8 sinks (Msk1, Msk2, W/L = 14/4), which take about 85 uA of each side at a VDSAT of about 0.35 V. The nfet_01v8_lvt mirror load (M3, M4, W/L = 12/0.5) carries only the remaining 20 uA to 45 uA, so its gm is well under half the pair's and it adds little noise. The sinks conduct the same current on both sides, so their own noise and that of their bias is common mode and is rejected by the mirror.

The output stage is an nfet_01v8_lvt common source (M6, W/L = 60/0.5) against a 150 uA pfet_01v8 source (M7). M6 runs at the same current density as the mirror load, which keeps the systematic offset within about 1 mV except at ff_hot. That density also keeps its VDSAT near 0.1 V, so M6 stays saturated with ``out`` at 0.19 V. A Miller capacitor of about 0.45 pF (15 um square MIM) with a res_high_po zero resistor of W/L = 0.69/1 compensates the OTA. The capacitor holds the code-1 loop crossing near 145 MHz at tt, as before, so the stage adds no lag. The zero resistor is kept short because its noise reaches ``out`` directly above the crossing.

The non-inverting input takes ``vcm`` through seven units Ru (147 kOhm) and a 3.8 pF MIM to vss, a corner near 250 kHz. This keeps the bias block's noise out of the stage's noise gain.

Bias and code 0
---------------

``ib`` ends in a diode-connected nfet_01v8 (Mib, W/L = 2/4). It runs at a high current density, so the sinks that share its gate have a large VDSAT and a low gm. A matched 1:1 copy (Mbn) pulls 10 uA out of the pbias diode through three parallel nfet_01v8 devices gated by ``tau0``, ``tau1`` and ``tau2``. The tail and the output source are 24 and 15 copies of the pbias diode. At code 0 all three gating devices are off, three series pfets pull pbias to vdd, and three series nfets driven by the inverted code bits hold ``out`` at vss. The OTA then draws under 2 nA and the stage cannot oscillate, although C2 and C3 are gone from the loop. Note that ``out`` is 0 V at code 0, not ``vcm``.

Note that the sinks stay on at code 0 because their gate is ``ib``. With no tail current they only pull the pair's drains to vss.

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
ib       input     10 uA sourced into the block, sits near 1.0 V
vdd      supply    1.62 V to 1.98 V
vss      supply    ground
======== ========= ================================================================

Every MIM bottom plate carries an estimated wire load of 5% of its value, and ``vsum``, ``out``, the C2 switch node and each bank plate carry an estimated wire load of 5 fF to 20 fF. These stay in the schematic until the block is drawn.

Running the benches
-------------------

Netlist the blocks from the repository root, then run a deck at a corner::

    make netlist
    tclsh scripts/run_deck.tcl sim/blocks/bandpass_loop.sp ss_hot /tmp/run_bandpass/loop

Each deck includes ``build/netlist/bandpass.spice``. Its figures are listed below.

============================ =================================================================
Deck                         What it runs
============================ =================================================================
``bandpass_loop.sp``         loop gain by double injection at (vn, vsum), codes 1 and 7
``bandpass_code0.sp``        6 us power-up transient at code 0
``bandpass_step.sp``         -10 mV, -250 mV and +25 mV steps at code 2, -10 mV at codes 1 and 7
``bandpass_op.sp``           6 us power-up transient at code 2, supply current and offset
============================ =================================================================

Every step has a 1 ns edge and starts at 300 ns. Every bench drives ``in`` from 1.0 V through 50 Ohm, ``vcm`` from 0.25 V through 20 kOhm and each code pin through 1 kOhm, and loads ``out`` with 0.2 pF.

Block results
-------------

All figures come from the schematic with estimated wire loads, each deck run once at each of the four corners.

=========================== ======= ======= ======= ======= =====================
Figure                      tt      ss_cold ss_hot  ff_hot  Deck
=========================== ======= ======= ======= ======= =====================
pm_shaper_25_deg            85.9    87.5    86.6    86.8    bandpass_loop
fc_shaper_25_mhz            144     177     113     113     bandpass_loop
pm_shaper_175_deg           65.8    69.0    69.5    62.6    bandpass_loop
fc_shaper_175_mhz           293     368     230     242     bandpass_loop
t_low_25_db                 53.2    56.5    51.2    47.9    bandpass_loop
code0_out_pp_mv             0.0000  0.0000  0.0000  0.0000  bandpass_code0
code0_idd_ua                0.0005  0.0004  0.0011  0.0010  bandpass_code0
step_10mv_peak_mv           25.09   25.27   25.07   24.75   bandpass_step
step_10mv_tpk_ns            38.7    47.1    50.9    31.1    bandpass_step
step_250mv_peak_mv          629.1   633.1   629.2   622.2   bandpass_step
step_250mv_tpk_ns           38.7    47.1    50.9    31.1    bandpass_step
step_linearity_ratio        1.003   1.002   1.004   1.006   bandpass_step
swing_out_max_v             0.879   0.884   0.879   0.870   bandpass_step
swing_out_min_v             0.187   0.188   0.187   0.186   bandpass_step
swing_gain_low_vv           2.50    2.52    2.50    2.46    bandpass_step
step_code1_tpk_ns           21.1    25.1    27.5    17.5    bandpass_step
step_code7_tpk_ns           127.9   158.1   168.7   100.3   bandpass_step
step_code7_undershoot_mv    0.05    0.03    0.06    0.07    bandpass_step
op_idd_ua                   384     365     378     396     bandpass_op
op_offset_mv                -0.30   0.80    -0.38   -2.13   bandpass_op
=========================== ======= ======= ======= ======= =====================

The supply current excludes the 10 uA that the bias block sources into ``ib``. The linearity ratio is the gain per volt of the -250 mV step over that of the -10 mV step. The -250 mV step takes ``out`` to 0.88 V and the +25 mV step takes it to 0.19 V with the same gain within 2%, so the 0.2 V to 0.75 V range holds at ss_cold. The code-0 output swing is below 0.0001 mV at every corner.

The offset at ff_hot is systematic. There the sinks take a smaller share of the pair current, the mirror runs at a higher density than M6, and ``n1`` sits about 18 mV below ``d1``. The pair also keeps only 0.25 V across it (VDSAT 0.18 V), so the first stage has less gain, which lowers t_low_25_db to 48 dB. The offset is a fixed shift of the sh_out baseline, which the peak detector starts from after RESET.

Channel results
---------------

The channel figures were taken on ``build/noonshaper.spice`` with ``scripts/run_deck.tcl`` and ``sim/figures.tcl``, with the other blocks as they stand in the repository. The noise is integrated from 1 kHz to 1 GHz at code 2.

=================== ======= ======= ======= ======================
Figure              tt      ss_hot  ff_hot  Bench
=================== ======= ======= ======= ======================
noise_uv            515.8   541.1           noise
peak_1pe_mv         7.18    6.75            noise
enc_pe              0.072   0.080           noise
tp_25_ns            66.0    82.3    56.6    peaking
tp_175_ns           276.4   354.1   230.4   peaking
pm_shaper_25_deg    89.1    88.5    90.5    stability
pm_shaper_175_deg   71.0    73.3    68.5    stability
=================== ======= ======= ======= ======================

At ss_cold the stability bench gives 90.8 deg and 75.0 deg for the two shaper margins.

A per-device breakdown at tt (``.noise`` with a summary per device) puts the stage's own share at sh_out at 458 uV rms. R2 gives 238 uV of it, and that share is set by the unit resistor and the network, not by the OTA. The largest OTA terms are M6 (about 145 uV), the pair (about 135 uV and 105 uV), the mirror (about 125 uV and 100 uV), the sinks (about 110 uV and 85 uV) and M7 (about 90 uV), most of them above 100 MHz.

Added lag
---------

The stage peaks later than the bare network. A reference run of the same kit resistors and capacitors around an ideal amplifier, made outside these decks, peaks 18.1 ns and 35.8 ns after the step at codes 1 and 2 (tt) and 23.7 ns and 47.2 ns at ss_hot. The stage therefore adds about 3.0 ns at tt and 3.8 ns at ss_hot. You must take this lag into account when the unit RC is set from the channel peaking bench, because it lands on tp_25 at ss_hot.

What was not run
----------------

* The crossing corners (ff_cold_lowrc, ff_cold_low, ss_hot_low) were not run.
* Loop gain at codes 2 to 6 and mismatch were not run. The sinks and the mirror need a mismatch run, because the mirror current is the difference of two large currents.
* The channel noise bench was not run at ss_cold or ff_hot.
* The OTA's open-loop GBW and second pole were not measured on their own. The closed-stage crossings and margins above stand for them.
* The block is not drawn, so no extracted figure exists.
