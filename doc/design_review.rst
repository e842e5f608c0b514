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
       With the common-source input (``preamp_step.sp``, plain runs of the
       schematic) every device stays saturated from at least 0.345 V below
       to 56 mV above vref_csa, with at least 49 mV to spare (ff_hot).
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
       With IN at the input device's VGS, Ron is 72.5 Ohm at ss_cold and
       73.3 Ohm at ss_hot (``preamp_gain.sp``), Ron Cf 2.2 ns, and the two
       ranges' gains keep a ratio of 0.516 to 0.524.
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
     - Met: 7.94 mV/pe at tt, 7.34 mV/pe at ss_hot. The model row is met,
       0.71% at ss_hot.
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
     - Met: 0.11% at ff_hot.
   * - DR11
     - An input-pair gm of 15 mS at 0.6 mA per device is beyond the kit.
     - minor
     - Margins taken from measured gm.
     - ``sim/blocks/preamp_op.sp`` at the five corners (review), peaking
       rows.
     - The pair of 3,000 um per device at 0.81 mA each gave 18.4, 22.1, 16.2,
       15.5 and 20.8 mS at tt, ss_cold, ss_hot, ff_hot and ff_cold. The input
       is now one common-source device of the same size at 0.8 mA, which
       keeps about that gm for half the current (18.2, 20.8, 15.6, 16.1 and 21.7 mS, ``preamp_op.sp``).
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
       moves by 0.3% at most. The baseline servo now sinks the DC current
       at IN (N4 below).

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
       the zero. With the common-source input and the servo the held
       amplitude agrees within 0.71% (ss_hot) and 0.63% at tt.

Checked by the reviewer of the zero and found sound: the preamplifier's
output range at 50 pe (the zero stays below the input pole at every corner,
so the step does not overshoot Q/Cf), its slew, the loop with the SiPM model
(92 to 139 deg over the loads and poles swept), the noise that Rz adds
(0.002 pe rms), the tracking of the zero and the unit RC over corners and
mismatch, and Rf Cf against the longest time constant.

Review of the specification stage
---------------------------------

The channel that met the specification was read as a design review reads it:
the schematics' size notes, the layout picture, the signoff table, the
datasheet's plots, the pile-up and limits-of-use tables and a clean-clone CI
run. Findings N1 to N6 came from that reading. N3 belongs to the pole-zero
cancellation of a later stage, where its outcome is given.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - N1
     - ``make sim`` did not build the layout that the channel configuration
       reads, so on a fresh clone ``make sim BENCH=function CORNER=tt``
       stopped with "there is no file build/layout/bandpass.gds".
     - serious
     - ``make sim`` and ``make crossings`` depend on the channel netlist and
       the band-pass layout, like ``make test``.
     - That command on a fresh clone.
     - Closed: on a fresh clone with an empty HOME the command built the
       netlists, the channel and the layout and printed gain_mv_pe = 7.9404
       at tt and its mismatch rows, in 61 s.
   * - N2
     - The model was linear between its clip points, so its fine-linearity
       sweep gave 0.000% FS at every code and corner against 0.03 to 0.118%
       on the transistors.
     - serious
     - The model takes a static transfer from its parameter bench at each
       corner: a cubic at the band-pass output and a square term in the peak
       detector (model guide, section Static transfer).
     - ``make sweep-linearity``, the model's INL beside the transistors'
       linearity deck at every corner.
     - Met: at the linearity row's points the model's INL at code 2 is
       0.124, 0.106, 0.145, 0.206 and 0.108% FS at tt, ss_cold, ss_hot,
       ff_hot and ff_cold, beside 0.132, 0.109, 0.150, 0.211 and 0.120% FS
       on the transistors (``make sweep-linearity``). Model tests with known
       curvatures cover the static transfer.
   * - N3
     - No pole-zero cancellation, so 10-pe events at 100 kHz at code 2 are
       held within 1% only about half the time (142 of 281, model, tt).
     - serious for rate
     - Pole-zero cancellation in the band-pass stage and a baseline holder,
       the next stage of the work.
     - The undershoot row and the pile-up sweep of that stage.
     - Fixed in that stage. See N3 in the review of the pole-zero
       cancellation and the baseline holder.
   * - N4
     - Dark current took the follower's room: the INL reached 1.12% at
       1.30 uA of DC input current at ss_cold.
     - serious for use
     - A one-sided baseline servo sinks the DC current at IN (see the review
       below and the servo guide).
     - Rows dc_input and dc_input_gain (signoff), 2 uA at every corner.
       ``make dc-current`` at every corner.
     - Met: INL 0.211% FS (ff_hot) and held gain 7.34 to 8.56 mV/pe with
       2 uA, as with none. The largest DC input current that keeps both is
       12.00 uA at tt, 8.75 at ss_cold, 8.25 at ss_hot, 15.50 at ff_hot and
       16.75 at ff_cold, where the servo's sink runs out and Rf carries the
       rest (``make dc-current``).
   * - N5
     - Magic counted about 5.6% in parallel with every drawn C2 and C3 unit,
       so the extracted R2 C2 and R3 C3 ran 5.6% longer than R1 C1.
     - minor
     - One unit extracted as the array draws it. Most of the extra is the
       kit's extraction rules counting the metal4 on each top plate against
       the bottom plate a second time, which no layout change removes. The
       metal5 tracks no longer cross bottom-plate metal3 between rows.
     - The note on the extra capacitance of the band-pass MIM units, the
       band-pass signoff run, and the peaking bench at ss_hot and ff_cold
       with and without the double count.
     - Recorded: the kit's model gives 139.45 fF per unit and Magic 147.26 fF
       as drawn, of which about 5.6 fF is counted twice. The layout change
       moved the peaking times by about 0.1%. Without the double count they
       would be about 2% shorter at ss_hot and 2.5% shorter at ff_cold, so
       the extracted rows understate the margin at the top of each window
       and overstate it at the bottom (tp_175 at ff_cold 224.8 ns against
       230.7 ns, before the preamplifier of this stage).
   * - N6
     - scripts/ held the run harness, studies, the model's runner and
       parameter bench, and the report generators together.
     - minor
     - The model's runner, parameter bench and decks moved into model/, and
       the README maps what each folder holds.
     - Reading.
     - Closed.

Review of the single-ended input and the baseline servo
-------------------------------------------------------

The stretch power and 2 uA of dark current called for a new input stage and a
new feedback loop, so a reviewer who had no part in them read only the
specification and the changed plan before they were built, and worked cases
with hand estimates, a small model of the servo and ngspice runs of single
devices. The plan already answered finding P1 of the review of the plan beyond
the specification: a linear integrating servo forces the mean of csa_out, so
the servo follows only its top. Finding P2 concerns the next stage.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - P1
     - A linear integrating servo forces the mean of csa_out: at 100 kHz of
       10-pe events the mean signal current lifts csa_out by about 24 mV, and
       each pulse leaves a slow opposite tail of about 2 pi f_u tau_f of its
       step (8.5% at 3 kHz).
     - serious
     - The servo is one-sided. While an event holds csa_out below its
       transition only a leak acts, and a pull-back 30 to 100 times larger
       acts above it.
     - ``sim/servo_tail.sp`` at five corners, the recorded run of 10-pe
       events at 100 kHz (``make servo-rate``).
     - Holds: a 10-pe event leaves 0.79 to 1.33 mV at csa_out (about 2% of
       its step) and a 50-pe event 1.25 to 1.99 mV (under 1%), gone in about
       100 us (``sim/servo_tail.sp``, five corners). Under 60 events at
       100 kHz at tt, csa_out before the eight events that follow a gap of
       20 us or more sits 0.9 to 11.0 mV above its idle level, 5.4 mV on
       average, against about 24 mV for a linear servo, and sh_out there is
       within 0.1 mV of idle (``make servo-rate``, transistors).
   * - S1
     - 2 uA of dark current is 12.5 MHz of single-pe pulses, not a DC
       current, so csa_out never returns to its top. The one-sided servo
       settles with the mean of csa_out 64 to 86 mV below the DC level (82
       to 109 mV with 20% crosstalk), with 27 to 35 mV rms of pile-up on
       top, which takes the room below a 50-pe swing at about 2 uA.
     - serious
     - Proposed: a servo that follows the mean. Not taken, because it brings
       back P1 and because the pile-up's own spread, not the servo, takes the
       room (see the outcome). Recorded as a limit of use.
     - ``make sweep-darkcount`` (model, every corner, with crosstalk, and
       with a mean-following servo of the same loop gain), and one
       transistor run at ss_cold (``make dark-train``).
     - Partly holds. The model at every corner puts the mean of csa_out 37
       to 52 mV below its level with DC (0.4 to 1.7 mV with a mean-following
       servo), with 27 to 33 mV rms either way. The transistors at ss_cold
       give 47 mV below and 32 mV rms, not yet settled after 300 us. The
       range is not lost: 50-pe events read 1.2 to 1.8% low on average with
       3.2 to 4.8% rms, which is the pile-up of the pulses at sh_out (11.5 mV
       rms on the transistors), and the mean-following servo reads the same at
       four corners and worse at ss_hot. Recorded as a limit of use in the
       datasheet, section Dark current.
   * - S2
     - The plan's start-up of 5 to 10 ms was short: the sink's gate must
       travel 0.78 to 0.94 V at the leak's slew, 34 to 38 ms at ss_cold.
     - minor
     - Recorded, and the start-up run sized for it. The hold capacitor
       returns to vdd (see S5), so the sink starts off and the leak alone
       turns it on.
     - ``make startup``: 0 and 2 uA at ss_cold and ff_hot.
     - Recorded: csa_out reaches vref_csa 21 and 25 ms after power-up at
       ss_cold (0 and 2 uA) and 6 and 8 ms at ff_hot, and then agrees with
       the operating point within 0.003 mV. The datasheet asks for 26 ms
       after power-up.
   * - S3
     - The servo's margin was argued only against the GAIN = 0 pole. With
       GAIN = 1 the Rf Cf pole falls to about 15 kHz.
     - minor
     - The servo bench breaks its loop at 0 and 2 uA in both GAIN states and
       prints the lowest margin.
     - Row pm_servo (signoff).
     - Met: 71.2 deg at ff_cold (GAIN = 1) at worst, crossings of 1 to 7 kHz.
   * - S4
     - csa_out's top is tightest at ss_hot, where vref_csa and the PMOS
       VDSAT are highest, and the servo's offsets and the lift at 100 kHz
       land on top of it.
     - minor
     - The PMOS cascode M4 grew from 8 to 12 units. The servo's first stage
       is 1.5 times wider on its reference side, which cancels most of its
       systematic offset.
     - ``sim/blocks/preamp_step.sp`` at ss_hot, ``sim/blocks/preamp_op.sp``,
       the run at 100 kHz.
     - Holds after a second change: widening M4 alone moved the room to M3,
       so R1 was shortened to 0.7 Ru, which leaves M3 0.15 to 0.19 V of VDS.
       At ss_hot every device now keeps 65 mV with ``out`` 60 mV above
       vref_csa, and at least 49 mV at every corner (``preamp_step.sp``).
       The rest point lies 12 mV below vref_csa at ss_hot. At 100 kHz the
       baseline between events lifts by 5.4 mV on average at tt (P1).
   * - S5
     - A single PMOS source passes vdd to IN if its gate filter returns to
       vss, about 1 pe per mV of vdd.
     - minor
     - The source's and the PMOS cascode's gate filters return to vdd. The
       servo's hold capacitor returns to vdd too, after a bench showed that
       its sink turned a vdd step into a csa_out shift larger than the step.
     - ``sim/blocks/preamp_supply.sp``, a 10 mV step on vdd at five corners.
     - Holds: a 10 mV step moves IN by 0.07 mV or less and ``out`` by 0.34
       to 0.95 mV at its peak, within 0.1 mV 200 ns later (schematic). With
       the hold capacitor on vss the same step had moved ``out`` by 12.8 to
       15.7 mV, 5 to 14 us after it.

Checked by the reviewer and found sound: the input device's VGS and gm table
at the five corners, the power (about 2.7 mW at 0.8 mA), the peaking estimates
with the lower gm at ss_hot, the servo's noise (0.0016 pe at the 50 ns
setting), the pulse tails of 1, 10 and 50 pe, the GAIN switch at the new IN
level, the discharge device's off leakage, the DC range of the sink, the
servo's margin over the spread of its currents, and the headroom at the bottom
of a 50-pe event at ss_cold.

Review of the return to the folded-cascode OTA
----------------------------------------------

The stretch stage was read as a design review reads it: the preamplifier and
servo schematics, the signoff rows and a clean-clone CI run, and three cases
kept from it. Findings V1 to V3 came from that reading. A reviewer who had no
part in the change then read the specification and the plan of the return to
a folded-cascode OTA, and worked cases by hand and with a small linear model.
Its findings U1 to U3 were fixed in the plan before any work began.

Two plans for the new input stage were each reviewed by a reviewer who had
only the specification and that plan. The first, a plain folded cascode with
its PMOS sources set by a replica of one half of the stage, was reviewed
while its first schematic was drawn, with ngspice runs of the sized stage and
ideal stand-ins for the other blocks (FC1 to FC3). The plain folded cascode
met every row, but it missed the stretch power, and at first the fast part
of the step. The second plan, a recycling folded cascode, was reviewed the
same way after its sizes had been tried and before it replaced the plain one
(RC1 to RC6).

"signoff" below means a whole run of ``signoff run
signoff/noonshaper.toml`` in the work tree, with the band-pass stage
extracted and every other block from its schematic. The block benches were
run as plain runs with signoff's init lines at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - V1
     - The preamplifier was a common-source input in a telescopic cascode,
       not the folded-cascode OTA that the specification names. IN rested at
       VGS(M1), 0.53 to 0.66 V over the corners, and had no reference.
     - serious
     - A folded-cascode OTA with IN on one input and vref_in, 50 mV under
       vref_csa, on the other. The common-source design is kept in the note
       Common-source preamplifier retired.
     - ``sim/blocks/preamp_op.sp`` at five corners (``vin_v``,
       ``vref_in_v``), signoff.
     - Fixed: IN sits within 0.09 mV of vref_in at every corner (1.011 to
       1.117 V). Every row is met in signoff.
   * - V2
     - The peaking-time walk from 1 to 50 pe rose from 0.32% to 1.99% at
       ff_hot with the common-source input.
     - minor
     - The walk comes from the preamplifier. A 50-pe event lifts IN by about
       17 mV. A single input device's gm grows with its current on that
       step, which shortens the input pole Cd (Rs + 1/gm) during a large
       event. A differential pair sits at the top of its gm curve and loses
       gm only to second order.
     - Walk row at five corners (signoff).
     - Fixed: 0.18, 0.15, 0.17, 0.19 and 0.20% at tt, ss_cold, ss_hot,
       ff_hot and ff_cold. With GAIN = 1 the shift from 2 to 100 pe is 0.13,
       0.76, 0.09, 0.09 and 0.50% (gain1 row). It is largest at the cold
       corners, where the preamplifier is fastest and a 100-pe event turns
       one folded branch off for a moment, so the output current, not the
       input gm, sets it there.
   * - V3
     - The start from power-up took 21 to 25 ms at ss_cold.
     - minor
     - Recorded again with the standing sink of the OTA.
     - ``make startup`` at ss_cold and ff_hot, 0 and 2 uA.
     - Recorded: csa_out comes within 5 mV of its final level 14.5 and
       20.3 ms after power-up at ss_cold (0 and 2 uA), 1.3 and 4.3 ms at
       ff_hot, against 21 to 25 ms and 6 to 8 ms with the common-source
       input. The standing sink leaves the hold node less far to travel.
       The servo's hold capacitor later grew to 30 pF for the pile-up with
       pole-zero cancellation, and the start now takes 39.7 and 58.3 ms at
       ss_cold and 3.7 and 12.8 ms at ff_hot (``make startup``).
   * - U1
     - Thin folded branches limit the output current to twice the branch
       current. With 100 uA branches a 100-pe event with GAIN = 1 peaked 13
       to 21% late.
     - serious
     - The plain folded cascode carried 0.23 to 0.27 mA per branch. In the
       recycling folded cascode the branch carries 0.15 to 0.19 mA at idle,
       and the recycled copy lets one branch carry up to K times half the
       tail while the other switches off. The gain1 row holds GAIN = 1 at
       every corner.
     - gain1 row (signoff), ``sim/blocks/preamp_step.sp`` (smallest branch
       current and peak sink current in the 100-pe event).
     - Holds: INL with GAIN = 1 0.11% FS at worst (ff_hot), walk 0.76% at
       worst (ss_cold). In the 100-pe event one branch falls to nearly zero
       at ss_cold and ff_cold.
   * - U2
     - A branch current made as the difference of two unrelated mirrors
       (tail and PMOS sources) fell from 0.209 to 0.148 mA at ss_cold in the
       earlier folded cascode, and a thin one vanishes.
     - serious
     - In the plain folded cascode each PMOS source copied a replica of one
       half of the input stage plus a separately mirrored branch current, and
       held 0.228 to 0.271 mA. In the recycling folded cascode the PMOS
       sources copy the input quarters' own currents through cascoded
       diodes, so the branch is twice one quarter less another of the same
       tail.
     - ``sim/blocks/preamp_op.sp`` (``ibranch_ua``) at five corners, and
       ``ibranch_ua`` of the function bench over its six mismatch seeds at
       tt (``signoff sim signoff/noonshaper.toml function --corner tt``).
     - Holds: 150.5 to 191.0 uA over the corners, lowest at ss_cold, where
       the quarter on the high drain takes 26% more than its twin (RC2).
       Over the six seeds at tt the channel's branch current is 166.8 to
       182.4 uA against 175.9 uA without mismatch.
   * - U3
     - The plan claimed both stretch rows in reach, but branches sized for
       U1 need about 1.6 mA (4.1 mW for the channel) and a preamplifier held
       at 1.2 mA puts the noise at ss_hot at the stretch limit.
     - serious
     - The plain folded cascode was built first, with power_stretch pending
       (4.34 mW). Three attempts followed, one a recycling folded cascode.
     - The attempts' table (note: Attempts on the stretch power).
     - Closed by the third attempt, a recycling folded cascode at 0.92 mA
       of tail: 3.50 mW at tt in signoff, noise 0.062 pe at ss_hot.
   * - FC1
     - With 0.7 Ru under the cascode bias diode, the PMOS sources sit at the
       edge of triode at ff_hot (reviewer's bench: VDS 0.100 V against
       0.129 V), where their output conductance takes about half of the
       input current at the fold.
     - serious
     - The reviewer's diode sizes differed from the schematic's. In the
       schematic R1 went from 0.7 to 0.85 Ru, and back to 0.7 Ru once the
       cascodes were shortened to 0.35 um, because M6 then needed the room
       at the top at ss_hot.
     - ``sim/blocks/preamp_op.sp`` and ``preamp_step.sp`` at five corners,
       smallest VDS - VDSAT of the source, the cascodes and the mirror.
     - Holds: M3 keeps at least 100 mV above its VDSAT at idle at every
       corner (VDS 0.196 to 0.238 V), and M6 keeps 33 mV at the top of the
       range at ss_hot.
   * - FC2
     - The replica leg's local loop (M14, M24) had 25 deg of margin at
       ss_cold in the reviewer's bench, because its cascode ran at 8.3 uA.
     - serious
     - A port pair broke that loop in the channel netlist, a row
       (``pm_replica``) printed its margin, and 1 pF from its gate to vdd
       raised it. The recycling folded cascode has no replica. Its cascoded
       diode is the same kind of loop at 0.2 mA, broken at the same port
       pair, with its own row.
     - ``sim/stability.sp`` (signoff): pm_recycle, at least 45 deg at every
       corner.
     - Fixed: the replica loop measured 33 deg at ss_cold without the 1 pF
       and 80 deg with it. The recycling diode loop has 74.1 deg at worst
       (ff_cold).
   * - FC3
     - After power-up IN charges through Rf alone, so the stage takes 100
       to 150 us to reach its operating point.
     - minor
     - No change. Every bench starts from the operating point. The power-up
       run lasts long enough to show it.
     - ``make startup`` at ss_cold and ff_hot, 0 and 2 uA.
     - Holds: both PMOS diodes carry more than half of their idle current
       from 24 to 59 us after power-up on, IN is within 16 mV of vref_in
       after 100 us, and every run ends at the operating point within
       0.003 mV.
   * - RC1
     - M1A and M2A have their drains on the PMOS diode nodes, one VSG under
       vdd. With vref_csa at 1.18 V at ss_cold, M1A keeps 21 mV above VDSAT
       and a 100-pe event with GAIN = 1 shifts its peaking time by 5.0%.
     - serious
     - No change. vref_csa is 1.110 V at ss_cold (1.176 V only at ss_hot,
       where the PMOS VSG is lower), which leaves M1A 76 mV above its VDSAT
       at idle.
     - ``sim/blocks/preamp_op.sp`` at ss_cold, gain1 row (signoff).
     - Holds: gain1 walk 0.76% at ss_cold. The margin of M1A is the
       smallest idle margin of the stage at ss_cold.
   * - RC2
     - The quarters on the high drains (M1, M2) take more of the tail than
       their twins on the diode nodes, so the branch falls and the output
       current stays well under K times half the tail: 0.28 to 0.34 mA of
       peak sink current in a 100-pe event in the reviewer's bench.
     - serious
     - The quarters are 0.5 um long (at 0.35 um the split was 26% worse).
       The peak sink current in the 100-pe event is printed, and the gain1
       row judges the held value and its timing.
     - ``sim/blocks/preamp_op.sp`` (quarter currents),
       ``sim/blocks/preamp_step.sp`` (``sink_peak_100pe_gain1_ua``), gain1
       row.
     - Holds: M1 carries 12 to 26% more than M1A, the branch 150.5 to
       191.0 uA, and the gain1 row is met at every corner. The peak sink
       current in the 100-pe event is 345 to 369 uA, as the reviewer found,
       at the lower end of what the event asks, and the peaking time moves
       by 0.76% at most.
   * - RC3
     - The reviewer's bench made 87% of the 1-pe step in 5 ns with Rz at
       1.2 kOhm, far above the 26 to 40% asked.
     - serious
     - Not reproduced. The schematic's bench, with the integrator, the GAIN
       switch and the estimated wire loads on ``out``, makes 28.3% at tt.
       The share falls steeply with any capacitance and delay inside the
       OTA, which the reviewer's bench left out.
     - ``sim/blocks/preamp_step.sp`` (``jump_5ns_pct``) at five corners.
     - Holds: 28.3% at tt, 21.0 to 36.2% over the corners.
   * - RC4
     - With 0.7 Ru the PMOS copies M3, M4 and their diodes leave saturation
       at ff_hot in the reviewer's bench (VSD 0.109 V against 0.129 V).
     - minor
     - Not reproduced with the schematic's vcp diode (M26, 6/0.5 um at
       10 uA).
     - ``sim/blocks/preamp_op.sp`` at five corners.
     - Holds: M3 keeps 101 mV above its VDSAT at ff_hot.
   * - RC5
     - The plan's own power sum (3.61 mW) exceeds the stretch row.
     - minor
     - The figure is the power row's, from the transistors.
     - power row (signoff).
     - Met with 2.7% to spare: 3.50 mW at tt. The stretch power is marginal
       and is stated so in the datasheet.
   * - RC6
     - During power-up a PMOS diode carries no current for about 75 us,
       until IN has charged through Rf.
     - minor
     - No change. The power-up run must be long enough, and check that
       both diodes conduct at its end.
     - ``make startup`` at ss_cold and ff_hot, 0 and 2 uA.
     - Holds: both PMOS diodes carry more than half of their idle current
       from 24 to 59 us after power-up on, IN is within 16 mV of vref_in
       after 100 us, and every run ends at the operating point within
       0.003 mV.

Checked by the reviewers and found sound: the replica scheme's branch current
over corners (236 to 255 uA) and over 40 mismatch seeds (6.7% spread), the
main loop's margin with the SiPM model in both GAIN states (over 107 deg), the
headroom at the bottom of a 50-pe event, vref_csa - vref_in (45.6 to 62.3 mV,
a standing sink of about 0.36 uA), the K ratio of the recycling mirrors (2.02
to 2.05), the margin of its cascoded diode loop (72 to 79 deg), and the
preamplifier's share of the noise with an ideal shaper (0.026 to 0.029 pe).

Review of the pole-zero cancellation and the baseline holder
------------------------------------------------------------

Pole-zero cancellation opens a DC path through the band-pass stage, and the
baseline holder is a new feedback loop, so a reviewer who had no part in
them read only the specification and the changed plan (the section Plan of
the guide Pole-zero cancellation and baseline holder) and hunted serious
faults with hand analysis, a small linear model of the chain and ngspice
runs of single devices. The pole-zero resistors were drawn into the
band-pass schematic while the review ran. The holder was built after its
findings B1 to B7 had been read, and it follows them. P1 and P2 come from
the review of the plan beyond the specification and N3 from the review of
the specification stage.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 18 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - N3
     - No pole-zero cancellation, so 10-pe events at 100 kHz at code 2 are
       held within 1% only about half the time (142 of 281, model, tt), and
       a 50-pe event leaves an undershoot of 9.7% of its peak at code 7.
     - serious for rate
     - A pole-zero resistor across each C2 bank bit, switched with the bit,
       and a second Rf with the second Cf, so Rpz C2 = (Rf + Rz) Cf at every
       code and in both ranges. The baseline holder takes up the DC path
       that the resistors open.
     - Rows undershoot and undershoot_dc (signoff), ``make undershoot``,
       ``make sweep-pileup`` at tt and ss_hot (model), ``make rate-run``
       (transistors against the model).
     - Fixed: the tail after a 50-pe event is 0.23 to 0.56% of the peak
       over codes 1, 2 and 7 and the corners (``make undershoot``,
       extracted), against up to 10% before, and the rows undershoot and
       undershoot_dc are met at every corner (0.56% at ff_hot at most). At
       100 kHz the model holds 270 of 281 events within 1% at code 2 and 253
       of 270 at code 7 at tt, and 257 of 281 (91.5%) and 229 of 270
       (84.8%) at ss_hot, against targets of 85% and 70% (``make
       sweep-pileup``). A transistor run of 20 events at 100 kHz at tt (``make
       rate-run``, extracted) reads all 19 caught events within 1% at code 2
       and 17 of 18 at code 7, the same events as the model, whose error
       against its isolated event stays within 0.48 percentage points of the
       transistors'.
   * - P1
     - With pole-zero cancellation the servo's hold on the top of csa_out
       moves sh_out's baseline by the event rate times the pulse area: 1.8%
       of a 10-pe peak at code 2 and 4 to 5% at code 7 at 100 kHz, so no
       event would be held within 1%.
     - serious
     - The baseline holder restores sh_out's baseline. It is one-sided, so
       a pulse moves it only at the leak's pace, and its gain of about 45
       ahead of the push keeps the shift from the push's exponential small
       (B1).
     - ``make sweep-pileup`` at tt and ss_hot (model with the holder),
       ``make rate-run`` (transistors).
     - Holds, after a fix: with the first holder and the 10 pF servo the model
       held only 84.0% and 63.3% at ss_hot, because the servo's ramp under
       the events reached sh_out through the DC path. The servo's hold
       capacitor is now 30 pF and the holder's gain about three times
       higher, and the shares are those of N3. sh_out's mean baseline before
       the events stays within 0.2 mV of idle at 100 kHz at both corners
       (``make sweep-pileup``, model; note: Servo ramp in the pile-up at
       ss_hot).
   * - P2
     - The plan once offered vcm_sh from a replica of fvf_out's level to stop
       the DC current through Rpz, which would take a 50-pe peak to 0.86 to
       0.89 V at ss_cold, over the peak detector's 0.75 V ceiling.
     - serious
     - Struck. vcm_sh stays near 0.25 V and the holder moves the band-pass
       stage's reference instead, so sh_out's baseline sits at vcm_sh at
       every code.
     - Rows pedestal_codes, pedestal_mean and pedestal_sigma (signoff), the
       top of a 50-pe pulse in the tail bench.
     - Holds: OUT's pedestal is 4.1 to 6.3 mV from vcm_sh at codes 1, 2 and
       7 over the corners (worst 6.3 mV at ss_hot), with mean 5.7 mV and
       sigma 5.4 mV over six mismatch samples at tt. A 50-pe pulse at code 7
       tops out at 0.68 V at ss_cold and 0.74 V at ff_hot (signoff, tail
       bench, extracted).
   * - B1
     - The holder's first plan had one resistor-loaded stage (gain about 13)
       ahead of the push. At code 7, 10-pe events at 100 kHz keep the push
       off for about 16% of the time, which moves the baseline down by 0.44
       to 0.59 mV, half of the 1% window of a 10-pe event, and by 0.89 mV if
       the first stage leaves weak inversion.
     - serious for the code-7 pile-up target
     - A second resistor-loaded stage ahead of the push, first degenerated
       for a gain of 3.5, then without source resistors for a gain of about
       10 when the pile-up at ss_hot asked for a faster holder. MD is 40
       times MC, so the rest point needs no wider input device (notes:
       Baseline holder offset under event rate, Servo ramp in the pile-up at
       ss_hot).
     - Row pm_blh (signoff), ``make sweep-pileup`` at tt and ss_hot,
       ``make rate-run``.
     - Holds: the model's fit of the final holder gives a width of 0.71 mV
       at tt, a gain of about 50 ahead of the push, and the holder's own
       shift of the hold node under the 100 kHz events is 0.43 mV at code 2
       and 1.15 mV at code 7 at tt, which its push makes up between events
       (``make sweep-pileup``). pm_blh is 84.9 deg at ff_cold at the
       lowest (signoff).
   * - B2
     - The rest point depends on the gain ahead of the push and moves by 13
       to 18 mV at 85 C if the gain falls. With the n-wells of the input
       pair on their sources, the pair leaves saturation at ff_hot.
     - serious at ff_hot
     - Input pairs with their n-wells on vdd, and the gain of B1.
     - Row pedestal_codes (signoff).
     - Holds: with the first holder (gain about 16) sh_out's baseline sat 1.3
       to 4.0 mV above vcm_sh over the corners. With the second stage
       undegenerated it sits 0.02 to 0.24 mV above, the same at codes 1, 2
       and 7 within 0.02 mV (signoff, pedestal bench).
   * - B3
     - Each Rpz is a distributed RC line. Its body capacitance was estimated
       to move the zero by 11% at code 1 and 2.8% at codes 2 and 7, which
       with the MIM edge term would leave tails of 0.5 to 0.8% of the peak.
     - minor
     - Size the chains from a simulation that carries the body capacitance.
     - The tail deck at codes 1, 2 and 4 (plain runs, tt, schematic), the
       undershoot rows (signoff), ``make undershoot``.
     - Holds without a change of the unit counts: the kit's resistor model
       carries the body capacitance, and after the unit length was set from
       the tail deck the slow tail 3 us after a 50-pe event is +0.029%,
       -0.004% and -0.033% of the peak at codes 1, 2 and 4. On the extracted
       stage the excursion after the pulse is 0.23 to 0.56% of the peak
       over codes 1, 2 and 7 and the corners, largest at code 7 at ff_hot
       (signoff, ``make undershoot``). The extracted MIM units carry about
       5% more capacitance than the schematic's (note: Extra capacitance on
       the band-pass MIM units), which leaves most of that tail.
   * - B4
     - If the second Rf parallels Rf alone while Rz stays outside the
       switched branch, tau_f in the 100-pe range moves by Rz/(Rf + Rz), and
       the gate's Ron adds to it.
     - serious if Rz were outside the branch
     - Each Cf already has its own Rz in series, so the two branches are
       equal. The second Rf's lvt gate (10/0.35 and 5/0.35 um) sits at IN's
       level, where its Ron is under 1% of Rf.
     - Row undershoot, its 100-pe case with GAIN = 1 (signoff).
     - Holds: the 100-pe case leaves 0.34 to 0.54% of its peak, below the
       50-pe case at code 7 at every corner (signoff, tail bench, extracted).
   * - B5
     - The planned lvt clamp diode from the hold node to vcm_sh would leak
       0.5 to 3 nA at ff_hot, as much as the leak itself.
     - minor
     - No clamp. At code 0 a NOR of the code bits opens the push, the leak
       takes the hold node to vss, and the push brings it back when a code
       is set.
     - ``sim/review/holder_code0.sp`` (``make review``, tt and ss_cold; a
       plain run at ff_hot).
     - Holds at tt and ss_cold: after 20 us at code 0 the hold node sits at
       a few millivolts. Once code 7 is set, sh_out's baseline overshoots by
       0.9 mV at tt (5.9 mV at ss_cold) and is within 1 mV of its rest 58 us
       (345 us) after the code change (plain runs of the schematic). Fails
       at 85 C with typical or fast transistors: the open MS leaks more than
       MB7, the hold node rises at code 0, and at ff_hot the return does not
       come within 345 us.
   * - B6
     - An error above the rest point recovers only at the leak's pace, about
       0.07 mV/us, so a start from power-up could overshoot and take about
       200 us to clear.
     - minor
     - Benches start from the operating point. The start is recorded.
     - ``make startup`` at ss_cold and ff_hot with 0 and 2 uA.
     - Holds: sh_out's baseline is within 1 mV of its final level 0.40 and
       0.46 ms after power-up at ss_cold (0 and 2 uA) and 0.13 ms at ff_hot,
       well before csa_out (14.5 and 20.3 ms at ss_cold) (``make startup``,
       transistors, band-pass stage extracted).
   * - B7
     - Cancellation raises the peak by up to 2% at code 7, and the rest point
       sits a few millivolts above vcm_sh, so a 50-pe pulse comes closer to
       the peak detector's ceiling.
     - minor
     - None needed.
     - The tail bench's pulse tops (signoff), rows linearity and function.
     - Holds: a 50-pe pulse at code 7 tops out at 0.714 V at tt, 0.681 V at
       ss_cold, 0.702 V at ss_hot, 0.740 V at ff_hot and 0.731 V at ff_cold
       (signoff, extracted). The held gain at code 2 is 7.90 to 8.94 mV/pe
       over the corners and the INL 0.097% FS at most.

Checked by the reviewer and found sound: the loop's polarity, its phase
margin with the vcm filter as second pole (85 to 87 deg by hand; the bench
gives 84.9 to 88.6 deg over the corners with the final holder, crossing at
16 to 81 kHz), the noise of the resistors and the holder (the noise row gives
0.0615 pe at ss_hot and 0.0554 pe at tt, below the 0.0623 and 0.0563 of the
channel without them), the tracking of the
0.35 um units against Rf, the peaking times (tp_175 at ff_cold rose from
223.3 to 228.2 ns), the dropped C2 keepers and the holder's power (14 uW
with its bias).
