Peak detector (peak_det)
========================

The peak detector holds the largest value of the shaper output on OUT for the
ADC. An OTA with a pfet_01v8_lvt input pair compares the shaper output (``in``)
with OUT (through ``fbn``) and sets the current of the charging device M13, a
pfet_01v8 from ``vdd`` into the 2 pF hold capacitor. M13 can only source
current, so OUT rises with the input and stays at its maximum when the input
falls. The schematic is ``design/peak_det.sch`` and the subcircuit is
``peak_det``.

How it works
------------

The input pair M1 and M2 runs from a 20 uA tail (M7). Its drains load into
nfet_01v8_lvt diodes (M3, M4), which are mirrored 2.5 times into a push-pull
output at node ``gate``: M8, M9 and M10 pull up with the current of M1, and M11
pulls down with the current of M2. The net output current is 2.5 times the
difference of the pair currents, up to 50 uA.

The output current flows through the diode M12, which mirrors it 1:1 into M13.
M13 therefore charges OUT with the OTA output current, and the loop is a single
integrator whose crossover stays near 8 to 10 MHz whether M13 carries 0.5 uA or
25 uA. The second pole sits at the gate node, set by the gm of M12 over the
gate capacitance. When OUT rises above the input, the output current reverses,
M10 pulls ``gate`` to ``vdd`` and M13 turns off.

The bodies of M1 and M2 are tied to ``vdd``. With the body on the tail, the gate
to body capacitance of M2 coupled the falling tail into OUT after every peak
(see ``doc/notes/peak_det-tail-coupling.rst``). The lvt loads keep the pair
saturated with a 0.25 V input at ff_hot, and the 2 um length of the mirrors
keeps the offset nearly the same at every gate voltage.

A NOR gate (M15 to M18) forms ``track``, which is high only while both ``hold``
and ``reset`` are low. When ``track`` is low, M14 pulls ``gate`` to ``vdd`` and
M23 switches the leakage sink off. A larger event that arrives during hold
moves OUT by about 0.1 mV.

Reset connects OUT to ``in`` through M19, so OUT is cleared to the shaper
baseline. When reset is released, the loop lifts OUT by a few millivolts to
the pedestal (the baseline plus the loop offset) without overshoot.

While the detector waits for an event, M20 to M22 draw about 2 nA from OUT.
The sink must exceed the upward leakage of M13 and its well at ff_hot, because
the loop cannot pull OUT down. It must also stay small, because it discharges
the held value between the peak and the hold edge. Note that M13 is a regular
pfet_01v8 at L = 0.5 um, and its upward leakage measures only a few pA. The
sink therefore has a margin of about three orders of magnitude.

Ports
-----

============ =========== =====================================================
Port         Direction   Function
============ =========== =====================================================
in           input       shaper output (sh_out), 0.2 to 0.75 V
fbn          input       feedback gate of the OTA, joined to OUT in the channel
hold         input       1: OUT is kept and the input is ignored
reset        input       1: OUT is cleared to the baseline at ``in``
ib           input       10 uA bias current, terminated in the diode M0
out          output      held peak, 2 pF inside, 2 pF load outside
vdd, vss     supply      1.62 to 1.98 V
============ =========== =====================================================

The port order of the netlist is ``in fbn hold reset ib out vdd vss``. The
loop-break pair is (``fbn``, ``out``).

Running the benches
-------------------

The benches include the netlist from ``build/netlist``. Write it with
``make netlist`` (or the xschem command of the Makefile), then run each deck
at a corner::

    make netlist
    tclsh scripts/run_deck.tcl sim/blocks/peak_det_loop.sp tt

============================ ==================================================
Deck                         What it runs
============================ ==================================================
``peak_det_loop.sp``         loop gain across (fbn, out) by double injection,
                             with 0.5 uA and 25 uA drawn from OUT
``peak_det_follow.sp``       seven events with peaks from 0.2 to 0.75 V, each
                             held 300 ns after its peak and then reset
``peak_det_droop.sp``        100 us wait after reset, a 1-pe event, a 0.4 V
                             event held for 2 us, and static leakage copies
``peak_det_reset.sp``        a held event, a larger event during hold, reset,
                             restart and idle supply current
============================ ==================================================

Input events are CR-RC2 pulses on a 0.25 V baseline that peak 100 ns after
they start, driven through 100 Ohm. OUT carries a 2 pF bench load.

Results
-------

Every figure below comes from the netlist of ``design/peak_det.sch``, run with
``scripts/run_deck.tcl`` at each corner. Every bench ran at tt, ss_cold,
ss_hot and ff_hot, before plain runs took signoff's ngspice init lines, which
moved other blocks' figures by up to about 3%. The block was not rerun at
ff_cold. Its channel rows (pm_pd, droop, late_event) run at the corners that
the README gives, and its follower bench runs at the crossings.
Negative droop and loss mean OUT moved down. A positive leakage means current
flows into OUT.

=================================== ============ ======== ======== ======== ========
Figure                              Deck         tt       ss_cold  ss_hot   ff_hot
=================================== ============ ======== ======== ======== ========
pm_pd_deg (lower of the two)        loop         61.8     64.1     64.4     60.3
Phase margin at 25 uA (deg)         loop         73.4     74.5     75.0     72.8
Crossover at 0.5 uA (MHz)           loop         10.0     10.4     8.0      9.6
Crossover at 25 uA (MHz)            loop         10.1     9.6      8.0      10.1
Held error at 0.2 V peak (mV)       follow       4.49     4.18     5.54     5.27
Held error at 0.75 V peak (mV)      follow       -0.23    -1.27    -2.31    0.77
held_err_spread_mv                  follow       4.72     5.47     7.85     4.51
held_gain, 1 to 50 pe               follow       0.990    0.990    0.984    0.991
held_inl_pct, 1 to 50 pe            follow       0.065    0.037    0.065    0.104
droop_pct, 2 us after hold          droop        -0.164   -0.137   -0.132   -0.155
peak_to_hold_pct                    droop        -0.244   -0.156   -0.275   -0.347
hold_leak_na, hold = 1              droop        -0.0007  -0.0008  -0.0036  -0.0051
wait_sink_na, hold = 0              droop        2.23     2.54     1.32     2.25
idle_drift_mv over 100 us           droop        0.13     0.10     0.44     0.24
held_1pe_mv, 8 mV after the wait    droop        6.47     6.69     5.98     6.18
hold_reject_mv                      reset        -0.12    -0.10    -0.13    -0.13
cleared_mv                          reset        0.000    0.000    -0.001   0.000
pedestal_mv                         reset        6.02     5.51     7.49     7.01
restart_peak_mv                     reset        6.02     5.51     7.53     7.01
idle_current_ua, ib included        reset        101.1    95.1     99.8     105.0
=================================== ============ ======== ======== ======== ========

The held error is OUT 100 ns after the hold edge minus the input peak, so it
includes the pedestal. The spread over the range is mostly a gain of 0.984 to
0.991, and the deviation from a straight line between 1 pe and 50 pe stays
near 0.1% of 0.4 V or less. A small event is held about 1.5 to 2 mV below the
pedestal line, as the 1-pe row shows. This offset is the same with and without
the 100 us wait. The restart peak equals the settled pedestal, so OUT does not
overshoot when reset is released.

Limitations
-----------

Between the peak and the hold edge (300 ns), OUT loses 0.16 to 0.35% of a
0.4 V height, which is more than the 0.1% target. The sink accounts for about
0.04% (2.2 nA for 300 ns on about 4 pF). The rest is the falling input coupled
into OUT through the overlap capacitance of M2 as the tail and the drain of M2
follow the input down. This loss scales with the height, so it appears as a
gain error rather than as nonlinearity. A narrower pair (16 um) reduced it by
about a fifth at ff_hot but lowered the gain to 0.984 to 0.986, so the 32 um
pair was kept.

The pedestal creeps upward by up to 0.44 mV over 100 us at ss_hot, because the
loop settles slowly when M13 carries only the sink current.

The following were not run: mismatch samples, noise, the channel-level
benches (the loop with the band-pass output impedance, hold timing from the
channel), the extra corners in ``scripts/corner.tcl``, reset asserted during an
event, and any layout or extraction.
