Limits of use
=============

The preamplifier is DC-coupled to the SiPM and holds IN at vref_in, 50 mV
under vref_csa. Its feedback resistor Rf (150 kOhm) resets Cf (30 pF) with
Rf Cf = 4.5 us at tt. The baseline servo sinks the current that Rf carries from
csa_out to IN, a standing 0.28 to 0.38 uA over the corners (``isink_ua`` of
``sim/blocks/preamp_op.sp``, run with ``make block`` at each corner,
transistors, schematic), and any DC current that flows into IN on top of it.
Each C2 bank bit of the band-pass stage carries a pole-zero resistor, so a
pulse leaves only a small tail, and a baseline holder keeps sh_out's baseline
at vcm_sh. A DC input current, such as the dark current of the SiPM, is kept
off the preamplifier's operating point only up to the largest current that
the servo can sink, and beyond it the largest events soon lose linearity. The
project's dc_input rows cover 2 uA, and this page gives the largest current at
every corner.

Every figure on this page comes from the transistors. The undershoot and
DC-current runs take every block from its schematic and the band-pass stage
from its extracted layout. They are plain ngspice runs at one corner each,
with signoff's init lines (``scripts/run_deck.tcl`` with the extracted view).
Each table names the make target that produced it. The first undershoot
table comes from the present channel. The second was made on an earlier
channel, with the first folded-cascode preamplifier, no servo and no
pole-zero cancellation. The DC-current runs were made with the recycling
folded-cascode preamplifier before the pole-zero resistors were added, and
were not rerun since. The servo's own transient runs (power-up, events at
100 kHz, dark current as 1-pe pulses) are in the guide Baseline servo in
transient runs.

Undershoot after a pulse
------------------------

A charge Q steps the preamplifier output by Q/Cf, which then decays back with
Rf Cf. Without pole-zero cancellation the band-pass stage passes no DC, so
the positive shaper pulse was followed by a negative tail that decayed with
Rf Cf and was deeper at longer shaping times. With a resistor across each C2
bit whose product with the bit equals Rf Cf, the stage's zero cancels the
preamplifier's pole and the tail is gone, up to the tracking of the MIM cells
of Cf and C2 over the cap corners.

``make undershoot`` applies a 50-pe event at codes 1, 2 and 7 (GAIN = 0) and
records sh_out for 40 us after it, at five corners (``sim/undershoot.sp``).
The peak is measured from the mean of sh_out over the 100 ns before the
event. On the present channel the tail is the largest excursion of either
sign from that baseline from five peaking times after the peak to the end of
the run, where an ideal CR-RC2 pulse has fallen to 0.16% of its height. The
second table gives the depth of the negative tail at its lowest point instead.
Recovery is the time after which sh_out stays within 1 mV of the baseline
until the end of the run. In the same run with no event, sh_out stays within
0.1 mV of its baseline for 40 us at every corner.

.. list-table:: Tail after a 50-pe event with pole-zero cancellation (make undershoot, transistors with the extracted band-pass stage, 2026-12-21)
   :header-rows: 1

   * - Code
     - Corner
     - Peak (mV)
     - Largest excursion (mV)
     - Largest excursion (% of peak)
     - Within 1 mV after (us)
   * - 1
     - tt
     - 416.6
     - 1.05
     - 0.252
     - 0.45
   * - 1
     - ss_cold
     - 423.2
     - 1.47
     - 0.346
     - 0.48
   * - 1
     - ss_hot
     - 409.8
     - 1.31
     - 0.320
     - 0.51
   * - 1
     - ff_hot
     - 393.1
     - 1.17
     - 0.297
     - 0.67
   * - 1
     - ff_cold
     - 411.6
     - 1.07
     - 0.261
     - 0.50
   * - 2
     - tt
     - 434.2
     - 1.23
     - 0.283
     - 1.18
   * - 2
     - ss_cold
     - 416.8
     - 0.96
     - 0.230
     - 0.62
   * - 2
     - ss_hot
     - 408.7
     - 0.97
     - 0.237
     - 0.67
   * - 2
     - ff_hot
     - 438.4
     - 1.58
     - 0.360
     - 1.86
   * - 2
     - ff_cold
     - 453.3
     - 1.53
     - 0.337
     - 0.85
   * - 7
     - tt
     - 464.6
     - 2.06
     - 0.443
     - 2.49
   * - 7
     - ss_cold
     - 419.0
     - 1.52
     - 0.364
     - 2.73
   * - 7
     - ss_hot
     - 415.8
     - 1.65
     - 0.398
     - 3.53
   * - 7
     - ff_hot
     - 511.5
     - 2.86
     - 0.559
     - 3.58
   * - 7
     - ff_cold
     - 518.8
     - 2.47
     - 0.476
     - 1.65

The excursion is largest at code 7 and at the fast corners, 0.56% of the peak
at ff_hot, where the cap-low corner moves the 8.2 um C2 cells against the
24.85 um Cf cells, and sh_out is back within 1 mV of its baseline after 0.5
to 3.6 us. The same figure at 5 us after the event is the project's
undershoot row in the signoff run.

.. list-table:: Undershoot after a 50-pe event without pole-zero cancellation (make undershoot, transistors with the extracted band-pass stage, 2026-12-20, earlier channel)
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

Without pole-zero cancellation the tail's share of the peak depended on the
code and hardly on the corner, about 3% at code 1, 4% at code 2 and 10% at
code 7, and recovery took 10 to 24 us. A second event that arrived during
that tail read low by the tail's depth at its peak, up to 50 mV after a 50-pe
event at code 7. On the present channel such an error stays within about
3 mV after five peaking times. The pile-up sweep of the behavioural model
gives the effect at a given event rate (see the datasheet, section
Undershoot and pile-up).

DC input current
----------------

A DC current into IN is sunk by the baseline servo, which keeps the top of
csa_out at vref_csa. Up to the largest current that the servo can sink,
csa_out, x and fvf_out rest within a few millivolts of where they rest with no
current, and the held gain and INL do not move. Beyond it the excess flows
through Rf, so csa_out falls by about 150 mV per microampere of excess at tt
(126 to 173 mV over the corners), and x and fvf_out follow it down. The
band-pass stage passes no DC, so sh_out and the pedestal at OUT do not move.
The fvf follower then runs out of room at the bottom of the largest events, a
50-pe event reads low, and the held-peak INL rises quickly. At every corner
the INL limit is missed first, while the held gain is still within 1% of its
value with no current.

``make dc-current`` adds a DC source beside the SiPM's own source, flowing
the same way as the signal current (``sim/dc_current.sp``), and runs all five
corners, two runs at a time. At each step it runs the events of the linearity
row (1, 2, 5, 10, 20, 30, 40 and 50 pe at the 50 ns setting, GAIN = 0) and
judges the held gain of the 10-pe event (5 to 18 mV/pe, the function row) and
the held-peak INL (at most 1% of full scale, the linearity row). The current
is stepped by 2 uA from 0 to 30 uA and then at 35, 40 and 50 uA until a step
misses a limit, and the gap below the first miss is then halved down to
0.25 uA. Every corner missed by 22 uA, so the search ended with a miss at all
five corners and the steps above 22 uA were not needed. The target took
32 minutes of wall time and 3,749 s of CPU time for its 62 runs, two at a
time.

.. list-table:: Largest DC input current that meets the held gain and INL (make dc-current, transistors with the extracted band-pass stage)
   :header-rows: 1

   * - Corner
     - Largest DC current (uA)
     - Gain there (mV/pe)
     - INL there (% FS)
     - fvf_out there (V)
     - Next step (uA)
     - Gain at the next step (mV/pe)
     - INL at the next step (% FS)
   * - tt
     - 15.25
     - 8.41
     - 0.71
     - 0.325
     - 15.50
     - 8.38
     - 1.70
   * - ss_cold
     - 11.25
     - 8.13
     - 0.48
     - 0.300
     - 11.50
     - 8.12
     - 1.48
   * - ss_hot
     - 11.75
     - 7.88
     - 0.93
     - 0.336
     - 12.00
     - 7.83
     - 2.52
   * - ff_hot
     - 20.00
     - 8.44
     - 0.79
     - 0.354
     - 20.25
     - 8.41
     - 1.51
   * - ff_cold
     - 20.00
     - 8.86
     - 0.98
     - 0.308
     - 20.25
     - 8.85
     - 2.01

Keep the DC input current at or below 11.25 uA, the lowest of the five
corners (ss_cold). csa_out stays within 4 mV of its level with no current up
to 12 uA at tt, 10 uA at ss_cold and ss_hot, and 18 uA at ff_hot and
ff_cold, and the servo runs out before the next coarse step. At the largest
current that meets both limits, csa_out has fallen 0.16 to 0.25 V below its
level with no current. At 2 uA, the current of the dc_input rows, the held
gain and the INL agree with those at no current within 0.001 mV/pe and
0.001% FS at every corner.

Every corner takes 2.5 to 4.5 uA more than with the earlier common-source
preamplifier (12.00 uA at tt, 8.75 uA at ss_cold, 8.25 uA at ss_hot, 15.50 uA
at ff_hot and 16.75 uA at ff_cold, from the same make target on the
transistors), whose servo already sank 2.8 to 4.3 uA with no DC input current.

Every step that was run is listed below. csa_out and fvf_out are read just
before the 50-pe event. Every step above the largest current that meets both
limits missed.

.. csv-table:: Held gain and INL against DC input current (make dc-current, transistors with the extracted band-pass stage)
   :header: "Corner", "DC current (uA)", "Gain (mV/pe)", "INL (% FS)", "csa_out (V)", "fvf_out (V)", "Outcome"

   tt, 0, 8.425, 0.057, 1.113, 0.527, met
   tt, 2, 8.425, 0.056, 1.113, 0.527, met
   tt, 4, 8.425, 0.056, 1.113, 0.526, met
   tt, 6, 8.425, 0.056, 1.112, 0.526, met
   tt, 8, 8.425, 0.056, 1.112, 0.526, met
   tt, 10, 8.425, 0.056, 1.112, 0.526, met
   tt, 12, 8.425, 0.056, 1.112, 0.525, met
   tt, 14, 8.427, 0.051, 1.095, 0.509, met
   tt, 15, 8.424, 0.354, 0.946, 0.362, met
   tt, 15.25, 8.410, 0.707, 0.908, 0.325, met
   tt, 15.50, 8.382, 1.700, 0.871, 0.288, missed
   tt, 16, 8.251, 6.121, 0.796, 0.215, missed
   ss_cold, 0, 8.139, 0.049, 1.109, 0.470, met
   ss_cold, 2, 8.139, 0.049, 1.109, 0.470, met
   ss_cold, 4, 8.139, 0.049, 1.109, 0.469, met
   ss_cold, 6, 8.139, 0.049, 1.108, 0.469, met
   ss_cold, 8, 8.139, 0.049, 1.108, 0.469, met
   ss_cold, 10, 8.139, 0.049, 1.108, 0.469, met
   ss_cold, 11, 8.141, 0.189, 0.978, 0.340, met
   ss_cold, 11.25, 8.135, 0.477, 0.937, 0.300, met
   ss_cold, 11.50, 8.117, 1.484, 0.896, 0.260, missed
   ss_cold, 12, 7.983, 7.141, 0.815, 0.180, missed
   ss_hot, 0, 7.906, 0.082, 1.164, 0.580, met
   ss_hot, 2, 7.906, 0.082, 1.164, 0.579, met
   ss_hot, 4, 7.906, 0.082, 1.163, 0.579, met
   ss_hot, 6, 7.906, 0.082, 1.163, 0.579, met
   ss_hot, 8, 7.906, 0.082, 1.162, 0.578, met
   ss_hot, 10, 7.906, 0.082, 1.162, 0.578, met
   ss_hot, 11, 7.919, 0.043, 1.046, 0.463, met
   ss_hot, 11.50, 7.903, 0.324, 0.959, 0.378, met
   ss_hot, 11.75, 7.877, 0.930, 0.916, 0.336, met
   ss_hot, 12, 7.831, 2.520, 0.873, 0.293, missed
   ff_hot, 0, 8.461, 0.109, 1.105, 0.565, met
   ff_hot, 2, 8.461, 0.108, 1.104, 0.564, met
   ff_hot, 4, 8.461, 0.108, 1.104, 0.564, met
   ff_hot, 6, 8.461, 0.108, 1.104, 0.564, met
   ff_hot, 8, 8.461, 0.108, 1.103, 0.564, met
   ff_hot, 10, 8.461, 0.108, 1.103, 0.563, met
   ff_hot, 12, 8.461, 0.108, 1.103, 0.563, met
   ff_hot, 14, 8.461, 0.107, 1.103, 0.563, met
   ff_hot, 16, 8.461, 0.107, 1.102, 0.562, met
   ff_hot, 18, 8.461, 0.107, 1.102, 0.562, met
   ff_hot, 20, 8.440, 0.786, 0.891, 0.354, met
   ff_hot, 20.25, 8.413, 1.514, 0.857, 0.321, missed
   ff_hot, 20.50, 8.373, 3.059, 0.824, 0.289, missed
   ff_hot, 21, 8.212, 6.491, 0.757, 0.223, missed
   ff_hot, 22, 5.135, 8.618, 0.623, 0.100, missed
   ff_cold, 0, 8.867, 0.029, 1.058, 0.462, met
   ff_cold, 2, 8.867, 0.029, 1.058, 0.462, met
   ff_cold, 4, 8.867, 0.029, 1.058, 0.461, met
   ff_cold, 6, 8.867, 0.029, 1.058, 0.461, met
   ff_cold, 8, 8.867, 0.029, 1.058, 0.461, met
   ff_cold, 10, 8.867, 0.029, 1.057, 0.461, met
   ff_cold, 12, 8.867, 0.029, 1.057, 0.461, met
   ff_cold, 14, 8.867, 0.029, 1.057, 0.461, met
   ff_cold, 16, 8.867, 0.029, 1.057, 0.461, met
   ff_cold, 18, 8.867, 0.029, 1.057, 0.460, met
   ff_cold, 20, 8.862, 0.981, 0.902, 0.308, met
   ff_cold, 20.25, 8.849, 2.008, 0.870, 0.277, missed
   ff_cold, 20.50, 8.822, 4.000, 0.839, 0.246, missed
   ff_cold, 21, 8.690, 8.735, 0.776, 0.184, missed
   ff_cold, 22, 5.093, 12.613, 0.650, 0.066, missed
