Band-pass stage
===============

The band-pass stage (``design/bandpass.sch``, subcircuit ``bandpass``) is the active CR-RC section of the shaper. It takes the follower output at ``in``, differentiates it through R2 and the C2 bank, and integrates it in R3 parallel to the C3 bank around a two-stage Miller OTA. With R2 C2 = R3 C3 = tau and C2/C3 = 7, the stage gives H(s) = -7 s tau / (1 + s tau)^2 around ``vcm``, so a negative-going pulse at ``in`` becomes a positive pulse at ``out``.

How it works
------------

R2 is one unit Ru (res_high_po, W = 0.69 um, L = 43.4 um, about 21.0 kOhm at tt). R3 is seven such units in series. The C2 bank holds 7, 14 and 28 units Cu (cap_mim_m3_1, 8.2 um square) and the C3 bank holds 1, 2 and 4, each bit selected by ``tau0``, ``tau1`` and ``tau2``. Every tau is therefore 20.6 ns x code at tt and the ratio C2/C3 is a ratio of unit counts.

The C2 bottom plates sit on ``in``, which is driven at low impedance. Each C2 top plate reaches the node between the bank and R2 through an nfet_01v8 switch (W = 3, 6 and 12 um), so every switch sits at the ``vsum`` DC level with a gate drive of about vdd - 0.25 V. Ron x C of each bit is about 1% of the 20.6 ns unit. Wider switches were tried and made the stage slower, because their junction capacitance on that node acts against R2.

The C3 bottom plates sit on ``out``. Each C3 top plate reaches ``vsum`` through a small nfet_01v8 switch (W = 1, 2 and 4 um).

Each C2 bit also carries its own pole-zero resistor Rpz from ``in`` to its top plate (48, 24 and 12 units of res_high_po, 0.35 by 97.1 um, for bits 0, 1 and 2), so Rpz C2 equals the preamplifier's decay time constant (Rf + Rz) Cf at every code and the stage's zero moves from s = 0 to -1/tau_f. The switch takes the bit and its resistor together. The pulse then has no undershoot, and the stage gains a DC path from ``in`` to ``out`` with a gain of -R3/(R2 + Rpz), -0.03 at code 1 to -0.22 at code 7. The baseline holder takes up that path (see Pole-zero cancellation and baseline holder).

An off C2 plate is tied to ``in`` through its Rpz, so it stays inside the rails. A weak nfet keeper ties an off C3 plate to ``out``, so the off bit carries no charge and its switch sees a negative gate-source voltage.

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
out      output    sh_out, baseline held at vcm_sh, drives the peak detector gate
vcm      input     vcm_bp from the baseline holder, 0.25 to 0.42 V
tau0     input     code LSB, CMOS level
tau1     input     code bit 1
tau2     input     code MSB
ib       input     10 uA sourced into the block, sits near 1.0 V
vdd      supply    1.62 V to 1.98 V
vss      supply    ground
======== ========= ================================================================

The block is drawn (see Layout), so its schematic carries no estimated wire loads. Every channel row simulates the extracted netlist instead.

Layout
------

``design/bandpass.tcl`` draws the block in Magic with the kit's device generators and explicit wires, and ``make layout`` writes ``build/layout/bandpass.gds`` from it. The block is 250.0 by 175.8 um (43,957 um2). The PMOS row (pbias devices, the tail, the input pair and the output source) and the NMOS row (bias, sinks, mirror, M6, switches and keepers) sit along routing channels of one metal2 track per net. The C2 and C3 banks sit above them, with the pole-zero resistor row to their left, and the resistor row, Cc, Rz and the vcm filter capacitor to the right.

The matching follows what sets the stage's figures:

- The input pair sets the offset, so M1 and M2 are nine two-finger pieces each in ABBA order, with a dummy piece on ``vdd`` at each end.
- The mirror M3 and M4 (single 4 um fingers) are interleaved ABABBA. The sinks Msk1 and Msk2 set how the pair current splits, so they sit side by side with the same neighbours.
- Every tau is a ratio of unit counts, so R2, the seven R3 units and the seven units of the vcm filter form one row of equal res_high_po units, with a dummy unit at each end.
- Every bit's Rpz x C2 product must be the same, so the 84 units of Rpz0, Rpz1 and Rpz2 (48, 24 and 12 units of 0.35 by 97.1 um) form one row with a dummy unit at each end. Each chain is cut into pairs of adjacent units joined at the top, and the 42 pairs follow the bits 0102010 six times over, so every chain's centroid falls on the row centre. The pairs of each chain are joined below the row on a metal2 track of their own.
- The 56 units of C2 and C3 form one common-centroid array of 8 by 7 inside a ring of dummy units, whose plates are tied to ``vss``. Each bank bit is point-symmetric about the centre of the array, and the seven C3 units fill the middle row, so the centroids of C2 and C3 coincide. C3b0 and one C2b0 unit share the two centre cells, the only half-pitch offset left. The bottom plates of each row are one metal3 band, and the rows are joined only in the column gaps, so the metal5 top-plate tracks cross no bottom plate between rows.

The array, top row first (A, B, C are C2b2, C2b1, C2b0 with the bottom plate on ``in``; a, b, c are C3b2, C3b1, C3b0 with the bottom plate on ``out``):

::

    A B A A C A B B
    A B A C A A B A
    A B A A C A B A
    a b a c C a b a
    A B A C A A B A
    A B A A C A B A
    B B A C A A B A

``signoff run signoff/bandpass.toml`` finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match of 144 devices and 11 ports. Magic extracts 1,970 fF of wiring capacitance. Note two parts of it:

- Magic puts 7.3 to 8.6 fF in parallel with every C2 and C3 unit (5.2% to 6.2% of the unit at tt) and 21 fF across Cc. About 5.6 fF of each unit's share is counted twice. The kit's extraction rules let the metal4 on each top plate couple to the metal3 bottom plate through the MIM, whose capacitance the device model already contains. No layout change removes this, so the extracted tau is 5% to 7% longer than the schematic's over the corners and the peaking rows carry it. An extraction that shields the overlap gives peaking times about 2% shorter at ss_hot and ff_cold. The figures are in the note *Extra capacitance on the band-pass MIM units*.
- A metal2 supply track runs between ``out`` and ``n1``, which otherwise coupled by about 20 fF across M6 and bypassed Rz. The coupling is now 6.6 fF.

The planted layout fault (``tests/faults/bank_unit_on_wrong_bit.patch``) moves one C2b2 unit onto C2b1 in the array map. LVS then finds 27 and 15 units where the schematic has 28 and 14.

Running the benches
-------------------

Run a deck at a corner from the repository root, on the schematic or on the extracted layout::

    make block DECK=sim/blocks/bandpass_loop.sp CORNER=ss_hot
    make block DECK=sim/blocks/bandpass_loop.sp CORNER=ss_hot VIEW=extracted

Each deck includes ``build/netlist/bandpass.spice``, which the extracted view replaces with ``build/extracted/bandpass.spice``. The loop deck is also the bench ``loop`` of ``signoff/bandpass.toml``, whose row pm_bandpass takes the lowest margin over the seven codes.

============================ =================================================================
Deck                         What it runs
============================ =================================================================
``bandpass_loop.sp``         loop gain by double injection at (vn, vsum), codes 1 to 7, driven by the fvf and loaded by the peak detector
``bandpass_code0.sp``        6 us power-up transient at code 0
``bandpass_step.sp``         -10 mV, -250 mV and +25 mV steps at code 2, -10 mV at codes 1 and 7
``bandpass_op.sp``           6 us power-up transient at code 2, supply current and offset
============================ =================================================================

Every step has a 1 ns edge and starts at 300 ns. The step, code-0 and operating-point benches drive ``in`` from 1.0 V through 50 Ohm, ``vcm`` from 0.25 V through 20 kOhm and each code pin through 1 kOhm, and load ``out`` with 0.2 pF. The loop bench drives ``in`` from the fvf block and loads ``out`` with the peak detector and its 2 pF.

Block results
-------------

Each deck was run once at each of the five corners, on the schematic and on the extracted layout (``make block`` with both views). These runs were made before the pole-zero resistors and the baseline holder were added, and were not repeated. The loop bench now includes the holder, and the signoff run's rows pm_bandpass and undershoot judge the stage as it is.

=========================== ========= ======= ======= ======= ======= =======
Figure                      View      tt      ss_cold ss_hot  ff_hot  ff_cold
=========================== ========= ======= ======= ======= ======= =======
pm_min_deg (codes 1 to 7)   schematic 75.5    79.0    78.9    71.9    71.2
pm_min_deg (codes 1 to 7)   extracted 61.5    64.1    64.9    61.8    57.4
fc_code1_mhz                schematic 183     225     141     141     254
fc_code1_mhz                extracted 135     159     106     106     181
fc_code7_mhz                schematic 342     453     260     268     476
fc_code7_mhz                extracted 232     276     183     188     307
step_code1_tpk_ns           schematic 23.7    28.5    31.1    19.5    17.5
step_code1_tpk_ns           extracted 26.7    31.7    34.5    22.1    19.9
step_code7_tpk_ns           schematic 146.7   181.3   193.3   115.1   107.7
step_code7_tpk_ns           extracted 154.5   189.7   202.3   122.1   114.3
step_gain_10mv_vv (code 2)  schematic 2.506   2.521   2.499   2.472   2.511
step_gain_10mv_vv (code 2)  extracted 2.289   2.325   2.310   2.234   2.261
step_linearity_ratio        schematic 1.002   1.002   1.004   1.005   1.002
step_linearity_ratio        extracted 1.006   1.008   1.009   1.008   1.004
swing_out_max_v             schematic 0.877   0.882   0.876   0.868   0.878
swing_out_max_v             extracted 0.825   0.837   0.832   0.809   0.817
swing_out_min_v             schematic 0.187   0.188   0.187   0.185   0.187
swing_out_min_v             extracted 0.192   0.193   0.192   0.191   0.193
step_code7_undershoot_mv    extracted 0.43    0.40    0.49    0.45    0.34
code0_out_pp_mv             extracted 0.00002 0.00002 0.00035 0.00002 0.00001
code0_idd_ua                extracted 0.0011  0.0013  0.0050  0.0016  0.0009
op_idd_ua                   extracted 396     373     388     411     400
op_offset_mv                extracted -0.68   0.62    -0.82   -3.51   -0.42
=========================== ========= ======= ======= ======= ======= =======

The supply current excludes the 10 uA that the bias block sources into ``ib``. The linearity ratio is the gain per volt of the -250 mV step over that of the -10 mV step. The extracted stage still reaches 0.2 V and 0.75 V with the same gain within 1%, so the peak detector's input range holds at every corner.

The extracted stage is slower. Its loop crosses about 30% lower and peaks about 3 ns later at code 1 and 8 ns later at code 7, mostly because of the wiring on ``n1`` and ``out`` and the extra capacitance that Magic puts in parallel with the banks and Cc, most of which it counts twice. Its step gain at code 2 is 8% lower. A run of the step bench at tt with every extracted capacitor removed gives back the schematic's gain, while one without the capacitance on the bank plates and the switch node does not, and one without that on ``vsum`` and ``vn`` recovers about a fifth of the loss. The rest comes from the wiring elsewhere in the stage. The channel rows carry all of this, and the unit RC and the preamplifier's zero were set from the channel on the extracted stage.

The offset at ff_hot is systematic. There the sinks take a smaller share of the pair current, the mirror runs at a higher density than M6, and ``n1`` sits about 18 mV below ``d1``. The offset is a fixed shift of the sh_out baseline, which the peak detector starts from after RESET.

Channel results
---------------

The channel rows are given once, in the results table of the README, from the signoff run at the five corners with this stage extracted.

What was not run
----------------

* Mismatch of the stage alone was not run. The channel's mismatch rows run on the extracted stage, where every unit and finger draws its own mismatch.
* The OTA's open-loop GBW and second pole were not measured on their own. The closed-stage crossings and margins above stand for them.
* Antenna and density rules were not checked (signoff does not run them for this block).
* The channel rows were not run again after the bottom plates were split into row bands. Two peaking runs at ss_hot and ff_cold moved by about 0.1% (see the note *Extra capacitance on the band-pass MIM units*).
* The per-device noise breakdown of the first cut was not repeated on the extracted stage.
