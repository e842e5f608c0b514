Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had only the requirements and the plan. They worked concrete cases through it
and reported the faults they could show. A second review of the plan added the
case R1. The table keeps each finding with its failing case, its severity, the
fix or the reason for none, and the run that covers it with its outcome.

"signoff" means the run of ``signoff run signoff/noonshaper.toml`` that
``make test`` makes, at tt, ss_cold, ss_hot, ff_hot and ff_cold, with the
band-pass stage from its extracted layout and every other block from its
schematic. "review" means ``make review``, and "crossings" means ``make
crossings``, both outside CI. The outcomes of DR1 to R1 were first recorded
on the schematic at four corners. Where a later design change moved a figure,
the figure given is that of the signoff run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - DR1
     - The band-pass OTA was compensated for a noise gain of 7, but the
       stage's noise gain peaks at 4 and falls towards 1. At code 7 such an
       OTA crosses at 110 to 140 MHz with 31 to 35 deg.
     - serious
     - Compensated for unity feedback, GBW above 200 MHz.
     - Rows pm_shaper_25 and pm_shaper_175 (signoff). A small step at code 7
       (``sim/blocks/bandpass_step.sp``).
     - Met: 74.5 deg and 57.8 deg at ff_cold on the extracted stage. The
       block loop bench crosses at 135 MHz (code 1) and 232 MHz (code 7) at
       tt, and the code-7 step of the block bench undershoots by 0.49 mV at
       most (both extracted).
   * - DR2
     - Code 0 removes C2 and C3, leaving R3 against the parasitic at vsum, and
       the stage oscillates.
     - serious
     - TAU[2:0] gate the band-pass bias through three parallel devices, and
       code 0 clamps sh_out to vss.
     - ``sim/blocks/bandpass_code0.sp`` at the four corners (review).
     - Holds: sh_out moves by less than 20 nV peak to peak, and the stage
       draws at most 2.6 nA (schematic, review). On the extracted stage the
       figures are 0.4 uV and 5.0 nA (band-pass guide).
   * - DR3
     - With a 1.0 V baseline the fvf had no room at ss_cold: a 50-pe drop
       took fvf_out to 0 V.
     - serious
     - nfet_01v8_lvt follower with its body on its source, vref_csa from the
       bias block, preamplifier PMOS sources with VDSAT of 0.15 V or less,
       Cf = 30 pF.
     - fvf window sweep and preamplifier output range at ss_cold and ff_hot,
       then linearity at ss_cold (review).
     - Holds: window 0.747 to 1.538 V at ss_cold and 0.683 to 1.379 V at
       ff_hot around vref_csa of 1.110 and 1.113 V. The preamplifier keeps
       every device saturated from vref - 0.347 V to vref + 0.056 V with
       64 mV (ss_cold) and 63 mV (ff_hot) to spare. INL at ss_cold 0.031%.
   * - DR4
     - The GAIN switch sat in series with half of Cf at vref_csa, inside the
       transmission-gate dead band (Ron Cf = 0.37 us at ss_cold).
     - serious
     - No switch in the GAIN = 0 path. GAIN = 1 adds 30 pF through a wide
       lvt transmission gate on the IN side.
     - ``sim/blocks/preamp_gain.sp`` and ``sim/review/gain.sp`` at ss_cold
       (review).
     - Holds: Ron 42.0 Ohm. Held gain 7.81 mV/pe (GAIN = 0) and 3.94 mV/pe
       (GAIN = 1), a ratio of 1.98.
   * - DR5
     - No regular input pair covers the peak detector's range at 1.62 V and
       -40 C, so both tails starve for peaks of 40 to 50 pe.
     - serious
     - pfet_01v8_lvt input pairs in the peak detector and the band-pass OTA,
       vcm_sh about 0.25 V.
     - ``sim/blocks/peak_det_follow.sp`` from 0.2 to 0.75 V at ss_cold, then
       linearity at ss_cold (review).
     - Holds: held gain 0.991, nonlinearity 0.036% of the range, channel INL
       at ss_cold 0.031% (review) and 0.052% (signoff).
   * - DR6
     - The peaking windows are narrow. The unit RC spreads +34% at ss_hot and
       -24% at ff_hot, so tp_25 at ss_hot and tp_175 at ff_hot bound the unit
       RC from both sides.
     - serious
     - Unit RC set from the peaking bench, lags kept small.
     - Rows tp_25 to tp_175 (signoff). The crossing of ff, low RC and
       -40 C with ``sim/peaking.sp`` (review).
     - The first cut met the four corners with tp_25 78.3 ns at ss_hot, but
       missed at the crossing of ff, low RC and -40 C, which is now the
       locked corner ff_cold. Fixed under L1.
   * - DR7
     - At the idle point the detector's charging device conducts only
       leakage, so its loop reads about 90 deg whatever the tracking loop
       does.
     - serious
     - The bench draws 0.5 uA and 25 uA from OUT and prints the lower margin.
     - Row pm_pd (signoff).
     - Met: 57.3 deg at ff_cold (0.5 uA), 70.4 deg or more at 25 uA.
   * - DR8
     - The gain budget left out a ballistic deficit of about 21%.
     - minor
     - C2/C3 = 7, Cf = 30 pF. Noise referred to the real 1-pe peak.
     - Rows function and function_tt (signoff). Row model_agreement.
     - Met: 7.87 mV/pe at tt, 7.30 mV/pe at ss_hot. The model row is met,
       1.12% at ff_hot.
   * - DR9
     - Off C1 plates idled at vss and followed x below ground, so the off
       switches conducted.
     - minor
     - The C1 bank is switched to vdd by PMOS switches. An off plate idles at
       vdd through the leakage of its own switch and only moves down.
     - ``sim/review/plates.sp`` and linearity at ff_hot (review).
     - Holds: the off plates stay between 1.70 and 1.98 V through a 50-pe
       event. INL at ff_hot 0.109% (review) and 0.118% (signoff).
   * - DR10
     - A minimum-length pfet_01v8 leaks 13 nA per um at ff_hot.
     - minor
     - Every PMOS on OUT at L of 0.5 um or more.
     - Row droop (signoff).
     - Met: 0.12% at ff_hot.
   * - DR11
     - An input-pair gm of 15 mS at 0.6 mA per device is beyond the kit.
     - minor
     - Margins taken from measured gm.
     - ``sim/blocks/preamp_op.sp`` at the five corners (review), peaking
       rows.
     - 18.4, 22.1, 16.2, 15.5 and 20.8 mS at tt, ss_cold, ss_hot, ff_hot and
       ff_cold with 0.81 mA per device. The pair was widened to 3,000 um and its current
       raised, because the closed-loop rise (about Cd/gm) was the largest lag
       at code 1.
   * - R1
     - Upward leakage of the charging device lifts OUT while the detector
       waits for an event (HOLD = 0, RESET released), and a small event that
       comes later is lost. The droop row cannot see it.
     - serious
     - A sink of about 2 nA on OUT, active only while HOLD and RESET are low.
     - Project row late_event (signoff): a 1-pe event 100 us after RESET
       against one 200 ns after RESET, at ff_hot.
     - Met: 0.19 mV of difference (limit 4 mV), OUT drifts 0.5 mV in 100 us.
       The leakage of the charging device measures only a few pA, so the
       sink has a large margin.

Checked by the reviewers and found sound: polarity through the chain, the
preamplifier loop with the SiPM model attached, power, the noise estimate, the
tp_line and tp_walk estimates and the CI time.

Review of the first cut
-----------------------

The first cut was read block by block, and a reviewer who had no part in the
work read the specification, the plan and the locked limits. Its findings
L1 to L6 belong to this stage of the work. L5 and L6 lie outside the rows of
the specification, and their figures are given in the guide Limits of use.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - L1
     - The code-1 lag (the input pole Cd (Rs + 1/gm), about 36 ns at ss_hot)
       left no unit RC that met tp_25 at ss_hot and tp_175 at ff_cold:
       tp_175 200.7 ns and tp_150 177.7 ns at ff_cold while tp_25 was
       78.3 ns at ss_hot.
     - serious
     - A zero in the preamplifier, Rz (res_high_po, 0.78 kOhm) in series
       with Cf, cancels most of the input pole and follows the unit RC over
       corners. The unit capacitor grew from 7.55 to 8.2 um square (unit RC
       20.6 ns at tt). Three attempts are recorded in the note on the
       peaking windows at both ends.
     - Rows tp_25 to tp_175 at five corners (signoff), the crossings.
     - Met with margin on the extracted stage: tp_25 72.1 ns at ss_hot
       (9.8% under 80), tp_50 130.8 ns at ss_hot (6.6% under 140), tp_175
       231.0 ns at ff_cold (10.0% over 210). At the crossings the tightest
       are tp_25 and tp_50 at ff with high RC and 85 C, given in the
       crossings guide.
   * - L2
     - Plain runs started ngspice without signoff's init lines, so the same
       netlist gave tp_25 = 77.53 ns at ss_hot in a plain run and 78.27 ns
       in ``signoff sim``.
     - serious
     - ``scripts/run_deck.tcl`` writes signoff's init lines into a
       ``.spiceinit`` of its run folder. Crossings that fall on a locked
       corner with another supply run through ``signoff sim`` with
       ``--at``.
     - ``sim/peaking.sp`` at ss_hot, plain and through signoff. The
       crossings.
     - Holds: both runs gave tp_25 = 72.544 ns on the schematic, and
       72.143 ns each on the extracted stage.
   * - L3
     - A device placed with m copies draws one mismatch for all of them, and
       the MIM symbol's MF never reaches the model, so a bank bit of k units
       draws the spread of one unit.
     - minor
     - Stated in the channel guide (section Mismatch) for each matched
       group, with whether its figure is conservative.
     - Rows inl_mismatch, tp_line_mismatch, function_mismatch,
       pedestal_mean and pedestal_sigma (signoff).
     - The spreads of copies and MF banks are wider than drawn, so those
       figures are conservative. The drawn band-pass units each draw their
       own mismatch. Every mismatch row is met.
   * - L4
     - The fvf follower's body on its source needs an isolated p-well in a
       deep n-well, whose junction loads fvf_out.
     - minor
     - The junction is estimated at 0.14 pF (a 104 um2 p-well at the kit's
       zero-bias figure) and carried in the fvf schematic. The fvf
       compensation grew from one to two Cu of area.
     - Row pm_fvf (signoff).
     - Met: the load cost about 10 deg at ff_cold, and with the larger
       compensation pm_fvf is 60.1 deg at ff_cold (limit 45) with the
       extracted band-pass input as its load.
   * - L5
     - No pole-zero cancellation, so the preamplifier's reset decay (Rf Cf =
       4.5 us at tt) leaves an undershoot at sh_out after every pulse,
       estimated at 38 mV (8% of the peak) after a 50-pe event at code 7 at
       tt, 12 mV at code 2, recovering in about 10 us.
     - serious for rate, outside the rows
     - None in the circuit (no pole-zero cancellation). Measured and given
       in the datasheet with the pile-up results. The behavioural model
       carries the reset decay, so its pile-up sweep shows the effect.
     - ``sim/undershoot.sp``, a 50-pe event at codes 1, 2 and 7 at five
       corners (``make undershoot``). The model's pile-up sweep.
     - Measured on the extracted stage: 44.6 mV (9.7%) at code 7 and
       16.4 mV (4.1%) at code 2 at tt, back within 1 mV after 19.1 and
       13.1 us. The largest undershoot is 50.1 mV at ff_cold (code 7), the
       longest recovery 24.2 us at ss_hot (code 7). The model's pile-up
       sweep is in the datasheet (section Undershoot and pile-up).
   * - L6
     - The SiPM is DC-coupled through Rf = 150 kOhm, so a DC input current
       moves the chain. At tt 1 uA takes csa_out from 1.117 to 0.968 V and
       fvf_out to 0.383 V, and 3 uA takes fvf_out to 0.095 V.
     - serious for use, outside the rows
     - A limit of use, given in the datasheet.
     - ``sim/dc_current.sp`` with the DC current stepped to 0.05 uA at
       ss_cold and ff_hot (``make dc-current``), judged against the
       function and linearity rows.
     - Held gain and INL are met up to 1.25 uA at ss_cold and 1.75 uA at
       ff_hot. The INL is lost first (1.12% at 1.30 uA at ss_cold), because
       fvf_out runs out of room at the bottom of a 50-pe event. The gain
       moves by 0.3% at most.

Review of the fixed zero
------------------------

The zero of L1 changes the preamplifier's transfer function, so a reviewer
who had no part in it read only the specification and the changed plan, and
worked cases with hand estimates, a small-signal model of the chain and
ngspice runs of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - Z1
     - Rz of 5.73 by 9 um is 0.58 kOhm at tt, not the 0.5 kOhm that the plan
       gave, because of the resistor's head resistance.
     - minor
     - The size comment gives the simulated value. Rz later grew to 12.5 um
       (0.78 kOhm) for the extracted stage.
     - ``design/preamp.sch``.
     - Closed.
   * - Z2
     - The input lag follows gm alone and is longest at ff_hot, where the
       zero is short, so the worst tp_25 may fall at the crossing of fast
       transistors with high RC at 85 C rather than at ss_hot.
     - minor
     - Run that crossing.
     - The crossings.
     - Holds: see the crossings guide, every window is met there.
   * - Z3
     - The zero is Cf (Rz - 1/gm), and with GAIN = 1 the switch resistance
       moves it by about 1 ns.
     - minor
     - Expression corrected in the preamplifier guide. GAIN = 1 run once.
     - ``sim/peaking.sp`` with GAIN = 1 at ss_hot (plain run, schematic,
       Rz of 0.58 kOhm).
     - Holds: tp_25 73.1 ns and tp_50 130.3 ns with GAIN = 1, against 72.5
       and 129.4 ns with GAIN = 0 in the same design.
   * - Z4
     - A model whose preamplifier is only a gain and a reset decay misses
       the held peak by 6 to 12% at code 2, against the 2% of the model row.
     - serious for the model row
     - The behavioural model carries the input pole and the zero, both taken
       per corner from the preamplifier's response in the channel.
     - Row model_agreement (signoff).
     - Met: the model's preamplifier carries Rf Cf and a lag section fitted
       per corner to the in-place response, which holds the input pole and
       the zero. The held amplitude agrees within 1.12% (ff_hot) and 0.43%
       at tt.

Checked by the reviewer of the zero and found sound: the preamplifier's
output range at 50 pe (the zero stays below the input pole at every corner,
so the step does not overshoot Q/Cf), its slew, the loop with the SiPM model
(92 to 139 deg over the loads and poles swept), the noise that Rz adds
(0.002 pe rms), the tracking of the zero and the unit RC over corners and
mismatch, and Rf Cf against the longest time constant.
