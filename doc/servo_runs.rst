Baseline servo in transient runs
================================

The preamplifier holds its input IN at vref_in, 50 mV under vref_csa, and
the baseline servo (block ``servo``) sinks the DC current at IN so that the
top of csa_out sits at vref_csa. With no dark current, that is the current
that Rf carries from csa_out to IN, a standing 0.28 to 0.38 uA over the
corners (``isink_ua`` of ``sim/blocks/preamp_op.sp``, run with ``make block``
at each corner, transistors, schematic), and a SiPM's dark current adds to
it. Events only pull csa_out down, so the servo follows only its top. An
event turns the fast pull-back off, and a leak of about 0.7 nA ramps the sink
up slowly meanwhile. Every event therefore leaves a small positive tail at
csa_out, which the pull-back then removes. At power-up the hold capacitor,
which returns to vdd, starts with the sink off, so csa_out starts at the
level of IN and the leak alone turns the sink on.

The figures on this page come from plain ngspice runs on the transistors,
with every block from its schematic and the band-pass stage from its
extracted layout (``scripts/run_deck.tcl`` with the extracted view and
signoff's init lines), and each table names the make target that produced
it. No row of the specification covers them. Every run uses code 2 (50 ns)
and GAIN = 0.

Power-up
--------

The power-up runs were made on the present channel, with the recycling
folded-cascode preamplifier, the servo's 30 pF hold capacitor, the pole-zero
resistors and the baseline holder. ``make startup`` runs ``sim/startup.sp`` at
ss_cold and ff_hot, with no DC input current and with 2 uA, two runs at a
time. VDD and IBIAS ramp to their full values in 10 us and the DC current
ramps with them. VDD starts at 0.2 V because ngspice finds no operating
point with the supply at 0 V, and the deck uses gear integration. The static
pins follow VDD, RESET is asserted until 119.8 ms and the run ends at 120 ms.
The idle levels come from an operating point of the same deck at full
supply. At the end of every run, ``scripts/startup.tcl`` compares csa_out and
the currents of the preamplifier's two PMOS diodes (M3A on the reference
side, M4A on the side of IN) with that operating point, and it reports a run
that ends more than 1 mV or 1% away from it. sh_out's settling is judged
within 1 mV of its level 0.1 ms before RESET is released.

.. list-table:: Power-up, 120 ms (make startup, transistors with the extracted band-pass stage)
   :header-rows: 1

   * - Corner
     - DC input current (uA)
     - csa_out within 5 mV of its last value after (ms)
     - sh_out within 1 mV of its last value after (ms)
     - Last csa_out against vref_csa (mV)
     - Last csa_out against the operating point (mV)
     - Both PMOS diodes above half their idle current after (us)
     - M3A and M4A at the end (uA)
     - CPU time (s)
   * - ss_cold
     - 0
     - 39.7
     - 0.40
     - -0.5
     - 0.003
     - 61
     - 191.8, 191.5
     - 298
   * - ss_cold
     - 2
     - 58.3
     - 0.46
     - -0.9
     - -0.001
     - 40
     - 191.8, 191.5
     - 279
   * - ff_hot
     - 0
     - 3.7
     - 0.11
     - -8.2
     - -0.003
     - 28
     - 218.1, 217.8
     - 308
   * - ff_hot
     - 2
     - 12.8
     - 0.12
     - -9.3
     - 0.003
     - 23
     - 218.1, 217.8
     - 280

The sink starts from zero, because the hold capacitor returns to vdd and the
hold node starts high. The leak lowers the hold node until the sink
conducts, and the sink then lifts csa_out to vref_csa. The settling time is
the leak's slew over the hold node's travel, longest at ss_cold with 2 uA.
With the 10 pF hold capacitor the same runs settled in 14.5 and 20.3 ms at
ss_cold and 1.3 and 4.3 ms at ff_hot, and the common-source preamplifier in
21 and 25 ms and 6 and 8 ms (0 and 2 uA). The 30 pF that keeps the servo's
ramp out of the pile-up makes the start three times slower.

sh_out's baseline settles within half a millisecond at every case, long
before csa_out, because the baseline holder takes up the slow drift of
csa_out that the pole-zero resistors pass to sh_out.

At the end of every run, csa_out agrees with the operating point at full
supply within 0.003 mV, and both PMOS diodes agree with their idle currents
within 0.001%. sh_out ends at its idle level. OUT ends 5.0 mV (ss_cold) and
6.5 mV (ff_hot) above its level with RESET asserted, which is the pedestal,
because RESET is released 200 us before the end. You must allow 60 ms after
power-up before the first measurement at the slow cold corner, with up to
2 uA of DC input current.

With the hold capacitor returned to vss, an earlier version of the servo
started with the sink at its largest current and settled in 0.3 ms, but a
10 mV step on ``vdd`` then moved csa_out by 13 to 16 mV through the sink. The
supply rejection was preferred (servo guide).

Events at 100 kHz
-----------------

These runs were made on the earlier common-source preamplifier and have not
been rerun on the present channel. ``make servo-rate`` applies 10-pe events at
tt at Poisson times with a mean rate of 100 kHz (``sim/servo_rate.sp``).
``scripts/servo_rate.tcl`` draws the times from a fixed seed, starting at
5 us, and writes each event as a 3 ns triangle of 1.6 pC into a PWL source in
the run folder. It runs the first 20 events (to 132 us) and the first 60
events (to 633 us), each with 20 us after the last event, and reads csa_out
5 ns before every event and its highest value since the previous event, both
against its idle level before the first event (1.1114 V). The first 20 events
of the longer run are the same events, and they give the same figures.

Between close events, csa_out is still pulled down by the Rf Cf tails
(4.5 us) of the events before. The servo's own level shows before events that
follow a gap of at least 20 us, where the tail of a 10-pe event is down to
0.6 mV. The 20-event run has no such gap, and the 60-event run has eight.
The script prints every event of both runs and keeps the tables in its run
folder (``build/runs/servo_rate``).

.. list-table:: csa_out before events that follow a gap of at least 20 us, 60 events at 100 kHz (make servo-rate, transistors with the extracted band-pass stage)
   :header-rows: 1

   * - Event
     - Time (us)
     - Gap before it (us)
     - csa_out 5 ns before (mV from idle)
     - Highest csa_out in the gap (mV from idle)
   * - 33
     - 228.4
     - 21.8
     - 11.0
     - 11.8
   * - 37
     - 278.2
     - 31.9
     - 6.2
     - 9.4
   * - 39
     - 305.2
     - 23.2
     - 5.3
     - 5.3
   * - 43
     - 364.4
     - 29.8
     - 5.1
     - 6.2
   * - 47
     - 415.2
     - 29.6
     - 5.0
     - 5.8
   * - 49
     - 514.0
     - 85.7
     - 0.9
     - 5.0
   * - 55
     - 578.9
     - 30.3
     - 4.5
     - 4.8
   * - 58
     - 621.8
     - 20.7
     - 5.1
     - 5.1

The positive tails add up with the rate. The top of csa_out already reaches
8.5 mV above idle at 111 us and 11.8 mV at 228 us. From about 280 us on, the
quiet events find it 4.5 to 6.2 mV above idle, so under this rate the
baseline settles about 5 mV above its idle level rather than at it. The one
long gap (86 us) brings it back within 0.9 mV. 20 us after the last event
csa_out is still 6.2 mV above idle (9.1 mV in the 20-event run). sh_out
before the events of the table is within 0.1 mV of its idle level, so the
held values do not see the shift of csa_out. The analysis took 53 s of CPU
for the 20-event run and 166 s for the 60-event run.

Dark current as 1-pe pulses
---------------------------

This run was made on the earlier common-source preamplifier and has not been
rerun on the present channel. 2 uA of dark current is about 12.5 MHz of 1-pe
pulses (160 fC each), not a DC current. ``make dark-train`` runs
``sim/dark_train.sp`` at ss_cold. It starts from the operating point with 2 uA
of DC, switches the DC off at 1 us and a Poisson train of 1-pe pulses on
(fixed seed, 3,708 pulses to 301.4 us, 3 ns triangles, a step of at most
1 ns). A 50-pe event at 301 us is held by the usual detector sequence (RESET
released 200 ns before, HOLD 300 ns after, OUT read 380 ns after). The same
event is run with 2 uA of DC, with its pedestal. csa_out and sh_out are read
over the 100 us before the event, against their levels with 2 uA of DC
(csa_out 1.1083 V).

.. list-table:: 2 uA as 1-pe pulses against 2 uA of DC, ss_cold (make dark-train, transistors with the extracted band-pass stage)
   :header-rows: 1

   * - Figure
     - Value
   * - Mean of csa_out, 201 to 301 us
     - -46.7 mV
   * - RMS of csa_out about its mean
     - 31.9 mV
   * - Highest and lowest csa_out
     - +27.8 and -140.3 mV
   * - Mean and RMS of sh_out
     - -0.11 mV, 11.5 mV
   * - Servo gate, mean
     - +23.5 mV
   * - Held 50-pe event above the pedestal with DC
     - 385.4 mV
   * - Held 50-pe event at 301 us, above the same pedestal
     - 384.3 mV (-0.28%)
   * - CPU time
     - 1034 s

The spread of csa_out is the shot noise of the pulses through Rf Cf: 12.5 MHz
of 5.3 mV steps decaying with 4.5 us gives about 28 mV rms. The servo follows
the top of that noise, so the mean of csa_out sits about 47 mV below its level
with DC, and its top about 28 mV above. The band-pass stage removes the slow
part. The mean of sh_out stays within 0.11 mV of its level with DC, and its
11.5 mV rms is the pile-up of the pulses within the shaping time.

The run has not settled in 300 us. The servo gate rises by about 25 mV over
the first 175 us and then falls slowly, by 1.5 mV between the two halves of
the last 100 us. The means of csa_out over 25 us windows wander between -71
and +6 mV from 100 us on. Read the mean of csa_out above as one sample of a
slowly moving level. The held event is one sample as well. It reads 0.28%
low, well inside the spread that 11.5 mV rms at sh_out gives a single event
(3% of its height).

The behavioural model repeats this case at every corner for 3 ms of pulses
after 3 ms with DC, with one pulse in five doubled by crosstalk, and with a
servo that follows the mean of csa_out instead, for comparison (``make
sweep-darkcount``). Its figures agree with this run at ss_cold (mean 49 mV
below, 30 mV rms), and they are in the datasheet, section Dark current.
