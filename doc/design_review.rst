Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had only the requirements and the plan. They worked concrete cases through it
and reported the faults they could show. A second review of the plan added the
case R1. The table keeps each finding with its failing case, its severity, the
fix or the reason for none, and the run that covers it with its outcome.

Every outcome comes from the schematic. "signoff" means the run of
``signoff run signoff/noonshaper.toml`` that ``make test`` makes, at tt,
ss_cold, ss_hot and ff_hot. "review" means ``make review``, which runs outside
CI and keeps its output in ``build/review.log``.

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
     - Met: 87.1 deg and 70.6 deg at the worst corners, with crossings of
       147 MHz (code 1) and 303 MHz (code 7) at tt. The code-7 step of the
       block bench at tt undershoots by 0.05 mV.
   * - DR2
     - Code 0 removes C2 and C3, leaving R3 against the parasitic at vsum, and
       the stage oscillates.
     - serious
     - TAU[2:0] gate the band-pass bias through three parallel devices, and
       code 0 clamps sh_out to vss.
     - ``sim/blocks/bandpass_code0.sp`` at the four corners (review).
     - Holds: sh_out moves by less than 20 nV peak to peak, and the stage
       draws at most 1.1 nA.
   * - DR3
     - With a 1.0 V baseline the fvf had no room at ss_cold: a 50-pe drop
       took fvf_out to 0 V.
     - serious
     - nfet_01v8_lvt follower with its body on its source, vref_csa from the
       bias block, preamplifier PMOS sources with VDSAT of 0.15 V or less,
       Cf = 30 pF.
     - fvf window sweep and preamplifier output range at ss_cold and ff_hot,
       then linearity at ss_cold (review).
     - Holds: window 0.747 to 1.540 V at ss_cold and 0.682 to 1.378 V at
       ff_hot around vref_csa of 1.108 and 1.115 V. The preamplifier keeps
       every device saturated from vref - 0.345 V to vref + 0.056 V with
       107 mV (ss_cold) and 64 mV (ff_hot) to spare. INL at ss_cold 0.036%.
   * - DR4
     - The GAIN switch sat in series with half of Cf at vref_csa, inside the
       transmission-gate dead band (Ron Cf = 0.37 us at ss_cold).
     - serious
     - No switch in the GAIN = 0 path. GAIN = 1 adds 30 pF through a wide
       lvt transmission gate on the IN side.
     - ``sim/blocks/preamp_gain.sp`` and ``sim/review/gain.sp`` at ss_cold
       (review).
     - Holds: Ron 40.8 Ohm. Held gain 7.11 mV/pe (GAIN = 0) and 3.62 mV/pe
       (GAIN = 1), a ratio of 1.97.
   * - DR5
     - No regular input pair covers the peak detector's range at 1.62 V and
       -40 C, so both tails starve for peaks of 40 to 50 pe.
     - serious
     - pfet_01v8_lvt input pairs in the peak detector and the band-pass OTA,
       vcm_sh about 0.25 V.
     - ``sim/blocks/peak_det_follow.sp`` from 0.2 to 0.75 V at ss_cold, then
       linearity at ss_cold (review).
     - Holds: held gain 0.990, nonlinearity 0.037% of the range, channel INL
       at ss_cold 0.036%.
   * - DR6
     - The peaking windows are narrow. The unit RC spreads +34% at ss_hot and
       -24% at ff_hot, so tp_25 at ss_hot and tp_175 at ff_hot bound the unit
       RC from both sides.
     - serious
     - Unit RC set from the peaking bench, lags kept small.
     - Rows tp_25 to tp_175 (signoff). The crossing of ff, low RC and
       -40 C with ``sim/peaking.sp`` (review).
     - Met at the four corners: tp_25 78.3 ns at ss_hot (limit 80), tp_175
       218.4 ns at ff_hot (limit 210). At the crossing tp_175 is 200.0 ns and
       tp_150 177.1 ns, below their windows, so the case is on the pending
       list.
   * - DR7
     - At the idle point the detector's charging device conducts only
       leakage, so its loop reads about 90 deg whatever the tracking loop
       does.
     - serious
     - The bench draws 0.5 uA and 25 uA from OUT and prints the lower margin.
     - Row pm_pd (signoff).
     - Met: 59.9 deg at ff_hot (0.5 uA), 73.0 to 74.9 deg at 25 uA.
   * - DR8
     - The gain budget left out a ballistic deficit of about 21%.
     - minor
     - C2/C3 = 7, Cf = 30 pF. Noise referred to the real 1-pe peak.
     - Rows function and function_tt (signoff). Row model_agreement.
     - Met: 7.36 mV/pe at tt, 6.81 mV/pe at ss_hot. The model row is pending.
   * - DR9
     - Off C1 plates idled at vss and followed x below ground, so the off
       switches conducted.
     - minor
     - The C1 bank is switched to vdd by PMOS switches. An off plate idles at
       vdd through the leakage of its own switch and only moves down.
     - ``sim/review/plates.sp`` and linearity at ff_hot (review).
     - Holds: the off plates stay between 1.70 and 1.98 V through a 50-pe
       event. INL at ff_hot 0.116%.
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
     - ``sim/blocks/preamp_op.sp`` at the four corners (review), peaking
       rows.
     - 18.7, 22.8, 16.3 and 15.6 mS at tt, ss_cold, ss_hot and ff_hot with
       0.81 mA per device. The pair was widened to 3,000 um and its current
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
     - Met: 0.14 mV of difference (limit 4 mV), OUT drifts 0.5 mV in 100 us.
       The leakage of the charging device measures only a few pA, so the
       sink has a large margin.

Checked by the reviewers and found sound: polarity through the chain, the
preamplifier loop with the SiPM model attached, power, the noise estimate, the
tp_line and tp_walk estimates and the CI time.
