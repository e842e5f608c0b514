Limits of use
=============

The preamplifier is DC-coupled to the SiPM. Its feedback resistor Rf
(150 kOhm) resets Cf (30 pF) with Rf Cf = 4.5 us at tt, and it also carries
any DC current that flows into IN. The shaper has no pole-zero cancellation.
Two limits of use follow, and no row of the specification covers them. Every
pulse is followed by a long undershoot, and a DC input current, such as the
dark current of the SiPM, lowers the preamplifier's operating point until the
largest events lose linearity.

Every figure on this page comes from the transistors, with every block from
its schematic and the band-pass stage from its extracted layout. The runs are
plain ngspice runs at one corner each, with signoff's init lines
(``scripts/run_deck.tcl`` with the extracted view), and they were made on
2026-12-20. Each table names the make target that produced it.

Undershoot after a pulse
------------------------

A charge Q steps the preamplifier output by Q/Cf, which then decays back with
Rf Cf. The band-pass stage passes no DC, so the positive shaper pulse is
followed by a negative tail that decays with Rf Cf. The tail is deeper at
longer shaping times, because the area of the positive pulse grows with tau.

``make undershoot`` applies a 50-pe event at codes 1, 2 and 7 (GAIN = 0) and
records sh_out for 40 us after it, at five corners (``sim/undershoot.sp``).
The peak and the undershoot are measured from the mean of sh_out over the
100 ns before the event. Recovery is the time after which sh_out stays
within 1 mV of that baseline until the end of the run. In the same run with no
event, sh_out stays within 0.1 mV of its baseline for 40 us at every corner.

.. list-table:: Undershoot after a 50-pe event (make undershoot, transistors with the extracted band-pass stage, 2026-12-20)
   :header-rows: 1

   * - Code
     - Corner
     - Peak (mV)
     - Undershoot (mV)
     - Undershoot (% of peak)
     - Largest at (us after the event)
     - Within 1 mV after (us)
   * - 1
     - tt
     - 360.0
     - 10.8
     - 3.01
     - 0.39
     - 9.9
   * - 1
     - ss_cold
     - 365.0
     - 9.9
     - 2.71
     - 0.43
     - 11.5
   * - 1
     - ss_hot
     - 349.6
     - 9.7
     - 2.76
     - 0.48
     - 12.2
   * - 1
     - ff_hot
     - 342.3
     - 11.4
     - 3.33
     - 0.37
     - 8.2
   * - 1
     - ff_cold
     - 363.5
     - 11.6
     - 3.18
     - 0.32
     - 7.8
   * - 2
     - tt
     - 404.6
     - 16.4
     - 4.06
     - 0.65
     - 13.1
   * - 2
     - ss_cold
     - 387.5
     - 14.9
     - 3.84
     - 0.77
     - 15.4
   * - 2
     - ss_hot
     - 378.0
     - 14.8
     - 3.92
     - 0.83
     - 16.4
   * - 2
     - ff_hot
     - 409.5
     - 18.1
     - 4.41
     - 0.56
     - 10.8
   * - 2
     - ff_cold
     - 427.6
     - 18.1
     - 4.23
     - 0.51
     - 10.2
   * - 7
     - tt
     - 459.8
     - 44.6
     - 9.70
     - 1.72
     - 19.1
   * - 7
     - ss_cold
     - 415.5
     - 40.2
     - 9.67
     - 2.08
     - 22.8
   * - 7
     - ss_hot
     - 411.1
     - 39.9
     - 9.71
     - 2.24
     - 24.2
   * - 7
     - ff_hot
     - 503.7
     - 49.4
     - 9.81
     - 1.39
     - 15.5
   * - 7
     - ff_cold
     - 514.5
     - 50.1
     - 9.74
     - 1.29
     - 14.6

The share of the peak depends on the code and hardly on the corner, about 3%
at code 1, 4% at code 2 and 10% at code 7. Recovery is longest at ss_hot and
shortest at ff_cold, because Rf Cf follows the resistor and capacitor
corners. Only 50-pe events were run. The chain is linear within 0.12% of full
scale, so a smaller event should leave a proportionally smaller tail, which
reaches 1 mV sooner.

A second event that arrives during the tail adds to it, so its held value
reads low by the depth of the tail at the second event's peak. After a 50-pe
event at code 7, that error is up to 50 mV (10% of the first event's peak)
and falls below 1 mV only after 14.6 to 24.2 us. If your events come closer
together than the last column, expect this error in the held value, or choose
a shorter shaping time. The pile-up sweep of the behavioural model, which
carries the same reset decay, gives the effect at a given event rate (see the
datasheet, section Undershoot and pile-up).

DC input current
----------------

A DC current into IN flows through Rf, so csa_out rests lower by about Rf
times the current, and x and fvf_out follow it down. The band-pass stage
passes no DC, so sh_out and the pedestal at OUT do not move. The held gain
hardly changes either. The limit is set by the fvf follower, whose output
rests lower with every microampere and runs out of room at the bottom of the
largest events. A 50-pe event then reads low, and the held-peak INL rises
quickly.

``make dc-current`` adds a DC source beside the SiPM's own source, flowing
the same way as the signal current (``sim/dc_current.sp``). At each step it
runs the events of the linearity row (1, 2, 5, 10, 20, 30, 40 and 50 pe at
the 50 ns setting, GAIN = 0) and judges the held gain of the 10-pe event
(5 to 18 mV/pe, the function row) and the held-peak INL (at most 1% of full
scale, the linearity row). The current is stepped by 0.25 uA from 0 until a
step misses a limit, then by 0.05 uA below that step. Only ss_cold and ff_hot
were run.

.. list-table:: Largest DC input current that meets the held gain and INL (make dc-current, transistors with the extracted band-pass stage, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Largest DC current (uA)
     - Gain there (mV/pe)
     - INL there (% FS)
     - Next step (uA)
     - Gain at the next step (mV/pe)
     - INL at the next step (% FS)
   * - ss_cold
     - 1.25
     - 7.55
     - 0.88
     - 1.30
     - 7.55
     - 1.12
   * - ff_hot
     - 1.75
     - 7.94
     - 0.90
     - 1.80
     - 7.93
     - 1.02

Keep the DC input current at or below 1.25 uA, the lower of the two corners
that were run. The other corners were not run. ss_cold allows less because
fvf_out rests lower there (0.47 V with no DC current, against 0.57 V at
ff_hot). The 50-pe event alone was also run once more at 0 uA and at the
first step that misses, with csa_out, x and fvf_out recorded. At that step a 50-pe event
takes fvf_out down to 56 mV at ss_cold and 80 mV at ff_hot, and fvf_out
swings 7 to 8% less than with no DC current, while csa_out and x swing as far
as with none.

Every step that was run is listed below. csa_out and fvf_out are read just
before the 50-pe event.

.. list-table:: Held gain and INL against DC input current (make dc-current, transistors with the extracted band-pass stage, 2026-12-20)
   :header-rows: 1

   * - Corner
     - DC current (uA)
     - Gain (mV/pe)
     - INL (% FS)
     - csa_out (V)
     - fvf_out (V)
     - Outcome
   * - ss_cold
     - 0
     - 7.561
     - 0.052
     - 1.109
     - 0.470
     - met
   * - ss_cold
     - 0.25
     - 7.565
     - 0.043
     - 1.069
     - 0.430
     - met
   * - ss_cold
     - 0.50
     - 7.567
     - 0.035
     - 1.028
     - 0.390
     - met
   * - ss_cold
     - 0.75
     - 7.567
     - 0.133
     - 0.987
     - 0.350
     - met
   * - ss_cold
     - 1.00
     - 7.563
     - 0.337
     - 0.947
     - 0.310
     - met
   * - ss_cold
     - 1.25
     - 7.550
     - 0.882
     - 0.906
     - 0.269
     - met
   * - ss_cold
     - 1.30
     - 7.545
     - 1.117
     - 0.898
     - 0.261
     - missed
   * - ss_cold
     - 1.35
     - 7.540
     - 1.446
     - 0.890
     - 0.253
     - missed
   * - ss_cold
     - 1.40
     - 7.534
     - 1.880
     - 0.881
     - 0.245
     - missed
   * - ss_cold
     - 1.50
     - 7.518
     - 3.016
     - 0.865
     - 0.229
     - missed
   * - ss_cold
     - 1.75
     - 7.449
     - 6.091
     - 0.824
     - 0.189
     - missed
   * - ff_hot
     - 0
     - 7.959
     - 0.118
     - 1.113
     - 0.573
     - met
   * - ff_hot
     - 0.25
     - 7.966
     - 0.103
     - 1.080
     - 0.540
     - met
   * - ff_hot
     - 0.50
     - 7.970
     - 0.083
     - 1.046
     - 0.507
     - met
   * - ff_hot
     - 0.75
     - 7.972
     - 0.069
     - 1.013
     - 0.474
     - met
   * - ff_hot
     - 1.00
     - 7.972
     - 0.149
     - 0.979
     - 0.441
     - met
   * - ff_hot
     - 1.25
     - 7.967
     - 0.279
     - 0.946
     - 0.409
     - met
   * - ff_hot
     - 1.50
     - 7.957
     - 0.495
     - 0.912
     - 0.376
     - met
   * - ff_hot
     - 1.75
     - 7.938
     - 0.896
     - 0.879
     - 0.343
     - met
   * - ff_hot
     - 1.80
     - 7.933
     - 1.015
     - 0.872
     - 0.336
     - missed
   * - ff_hot
     - 1.85
     - 7.928
     - 1.154
     - 0.865
     - 0.330
     - missed
   * - ff_hot
     - 1.90
     - 7.922
     - 1.318
     - 0.859
     - 0.323
     - missed
   * - ff_hot
     - 2.00
     - 7.909
     - 1.747
     - 0.845
     - 0.310
     - missed

Steps above the first miss were already running when it was found, and they
are listed too. Every step above the largest current that meets both limits
missed.
