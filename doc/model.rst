Behavioural model
=================

The channel has a real-number model in SystemVerilog (``model/noonshaper.sv``,
driven by ``model/testbench.sv``). It runs in Icarus Verilog and in Verilator,
advances in fixed steps of 0.25 ns, and takes its parameters from simulations
of the transistor blocks at the corner being modelled. You use it for the runs
that are too long for the transistors: the fine linearity sweep, pile-up at high
event rates, and long event sequences of your own.

Equations
---------

Every linear block is a rational function of s (in 1/ns) that the model
discretises once, by the bilinear transform, and runs as a direct-form IIR
filter of the block's own order (up to 5). Voltages are excursions from each
node's baseline, except OUT, which is absolute.

.. list-table::
   :header-rows: 1

   * - Stage
     - Model
   * - SiPM charge
     - Q = 0.16 pC per photoelectron, delivered within one step
   * - Preamplifier
     - csa = -(I + I_dc - I_servo) Rf / (1 + s Rf Cf) x lag(s), one pair of Rf and
       Rf Cf for each GAIN
   * - Baseline servo, hold node
     - dh/dt = (servo_pull_a / (1 + exp(-(csa - c) / servo_width_v)) - servo_leak_a) /
       servo_hold_f, with c = servo_width_v ln(servo_pull_a / servo_leak_a - 1)
   * - Baseline servo, sink
     - I_servo = -servo_gm_s h, the sink current added at IN
   * - Integrator and follower
     - fvf = integrator_c(s) x csa, clipped to [fvf_low_v, fvf_high_v]
   * - Band-pass stage
     - sh = T(v) with v = bandpass_c(s) x (fvf - r) + r, clipped to [shaper_low_v,
       shaper_high_v]
   * - Baseline holder, hold node
     - dh/dt = (blh_push_a / (1 + exp((sh - c) / blh_width_v)) - blh_leak_a) /
       blh_hold_f, with c = -blh_width_v ln(blh_push_a / blh_leak_a - 1)
   * - Baseline holder, reference
     - r = h / (1 + s blh_vcm_ns), the band-pass stage's reference behind its vcm filter
   * - Static transfer up to sh_out
     - T(v) = v (1 + shaper_k2_per_v v + shaper_k3_per_v2 v^2)
   * - Peak detector, tracking
     - OUT rises towards vcm_v + pd_track_offset_v + pd_gain (sh + pd_k2_per_v sh^2)
       with pd_track_ns, and falls at pd_sink_v_per_us when the input is lower
   * - Peak detector, HOLD
     - OUT moves at pd_droop_v_per_us
   * - Peak detector, RESET
     - OUT settles to the pedestal vcm_v + pd_offset_v with pd_reset_ns, and never
       rises above pd_high_v

The servo holds csa at rest: its pull-back equals its leak at csa = 0, which
places c. While an event holds csa below c, only the leak acts, so the hold
node falls by servo_leak_a T / servo_hold_f over the event and the sink rises
by servo_gm_s times that. The servo then takes it back at its own speed, which
leaves the small positive tail of the circuit. I_dc is a DC input current that
a stimulus can set (``current T UA``); the servo takes it over as the circuit
does.

Q/Cf is the step height of the preamplifier (Cf = Rf Cf / Rf). Its decay with
Rf Cf (about 4.5 us at tt) is cancelled in the band-pass stage by the zero that
Rpz places at the same time constant, and the band-pass fits carry that zero
with the stage's DC gain -G (see Pole-zero cancellation and baseline holder).
The lag of the preamplifier holds the input pole of the
SiPM capacitance and the fixed zero of Rz, which set the shortest peaking time.
The pedestal sits a few millivolts above the level that OUT follows on a rising
input (pd_track_offset_v is lower than pd_offset_v), so a held value is about
1 mV below pd_gain times the shaper peak.

The filters carry the small-signal gain of every block, and two static curves
carry the way the gain changes with the level. T(v) bends the band-pass
output and stands for the whole chain from the preamplifier to sh_out, because
the model's filters in between are linear and most of the curvature sits in
the band-pass stage. The square term pd_k2_per_v bends the level that OUT
follows, which is the peak detector's own share. Both are measured at the
50 ns setting and used at every code, and the model checks that each curve
rises over the whole swing from shaper_low_v to shaper_high_v. The model holds
no noise. When the code changes during a run, the filter states carry over to
the new bank, which is a transient of its own rather than the circuit's.

Pole-zero cancellation and baseline holder
------------------------------------------

Each C2 bank bit of the band-pass stage has its own Rpz, so the stage passes DC
from fvf_out with a gain of -G, G = R3 / (R2 + Rpz) of the code. The model
needs no parameter of its own for that. The AC deck runs from 100 Hz, far
below the zero near 35 kHz, and each band-pass section is fitted with its
constant term, so bandpass_cN_n0 is -G. At tt the fits give -0.0311 at code 1,
-0.0620 at code 2 and -0.2122 at code 7 (``tclsh model/bench.tcl tt DIR
params``, band-pass stage extracted), each within 0.5% of the response at
100 Hz. The bench stops with an error when a fitted DC gain is further off.

The cancellation is exact only on the schematic. With the band-pass stage
extracted, the fitted zero lies at 4.94 us at code 2 and 4.79 us at code 7,
against Rf Cf = 4.54 us at tt, while the schematic's lies within 0.3% of Rf Cf
at ss_hot. So a pulse leaves a small negative tail that decays with Rf Cf, and
the tail bench gives 0.51% of a 50-pe peak at tt with the stage extracted
against 0.13% on the schematic (plain runs of ``sim/tail.sp``). The model
carries that tail through the fits.

The baseline holder drives the stage's reference, which reaches the OTA's
non-inverting input through the vcm filter. The stage then gives
H (fvf - k r) + k r, so the reference reaches sh through k (1 - H), which is
k (1 + G) at DC and the stage's own non-inverting gain at the shaping
frequencies. The model writes the stage that way, with the same section H for
both inputs. k is blh_ref_gain, 1 for an ideal OTA. The OTA's common-mode
error makes it 1.0107 at ff_hot and within 0.1% of 1 at the other corners.

The holder is one-sided, like the servo. Its push equals its leak at sh = 0,
which places c below the rest point. While a pulse holds sh a few widths above
its rest point, only the leak acts, so the hold node falls by blh_leak_a T /
blh_hold_f over the pulse and the baseline of sh by 1 + G times that. Below
its rest point the push rises to blh_push_a, so the holder answers a falling
baseline quickly and a pulse slowly. Under events at a rate, the push must
make up the leak in the time sh spends at its baseline, so with D the share of
time that sh spends above its rest point, the baseline settles about
blh_width_v ln(1 / (1 - D)) below rest. blh_hold_f is the hold node's
capacitance with the vcm filter's capacitor behind it, and blh_vcm_ns is the
time constant that the filter's resistor gives the reference behind the two
capacitors in series. With these the reference follows a current into the hold
node exactly as the RC network does.

Static transfer
---------------

The held peak of the transistor channel bends upwards with the charge,
because the gain of the chain rises with the level. Its INL at the 50 ns
setting is 0.03 to 0.11% FS over the corners (linearity row). The parameter bench
follows events of 1 to 50 pe through the channel in place
(``model/decks/transfer.sp``) and prints how much each stage's gain at 50 pe
exceeds its gain at 5 pe, with the INL at each node. A stage's gain is the
peak excursion at its output over that at its input (csa_out per pe for the
preamplifier).

.. list-table:: Gain at 50 pe over 5 pe by stage, INL by node, and the fitted curves, code 2 (model bench of the signoff run, transistors with the band-pass stage extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Preamplifier (%)
     - -0.00
     - -0.02
     - -0.07
     - -0.00
     - -0.02
   * - Integrator, x over csa_out (%)
     - -0.00
     - +0.02
     - +0.13
     - +0.23
     - -0.01
   * - Follower, fvf_out over x (%)
     - +0.02
     - +0.01
     - +0.07
     - +0.01
     - -0.10
   * - Band-pass stage, sh_out over fvf_out (%)
     - +0.29
     - +0.29
     - +0.37
     - +0.64
     - +0.28
   * - INL at sh_out (% of its 50-pe excursion)
     - 0.030
     - 0.049
     - 0.059
     - 0.063
     - 0.022
   * - INL at OUT (% FS)
     - 0.057
     - 0.049
     - 0.082
     - 0.109
     - 0.029
   * - shaper_k2_per_v (1/V)
     - 0.015
     - 0.006
     - 0.019
     - 0.050
     - 0.017
   * - shaper_k3_per_v2 (1/V2)
     - -0.016
     - 0.003
     - -0.012
     - -0.061
     - -0.027
   * - pd_k2_per_v (1/V)
     - 0.0019
     - -0.0016
     - 0.0022
     - 0.0052
     - 0.0010

The table comes from the channel before the pole-zero cancellation and the
baseline holder. With both, the model bench at tt gives a band-pass share of
+0.25%, an INL of 0.025% at sh_out and 0.052% FS at OUT, shaper_k2_per_v of
0.014, shaper_k3_per_v2 of -0.015 and pd_k2_per_v of 0.0019 (``signoff sim
signoff/noonshaper.toml model --corner tt``, band-pass stage extracted). The
other corners have not been rerun.

The band-pass stage is the largest share at every corner, 0.28 to 0.64% over
the range. Part of it is the stage's own (its step bench shows the extracted
stage gaining more with the level than its schematic, band-pass stage guide,
Block results). The rest is the shape of the pulse. With the common-source
input this share was 0.7 to 1.4%, because a single input device brings large
events in a little faster (its walk row gave 1.6 to 2.0%), so they lose less
to the shaper's ballistic deficit, and the ratio of the sh_out peak to the
fvf_out peak reads that as gain. The recycling folded cascode, whose
differential pair keeps its gm over a 50-pe step, walks by 0.2% at most, as
the plain folded cascode before the common-source input did. The peak
detector then adds to the INL, so the INL at OUT is 1.0 to 1.7 times that at
sh_out. Three smaller shares depend on the corner:

- At ff_hot the integrator's gain grows by 0.23%. It grows as much at code 1
  and not at all at code 7, where every bit of the C1 bank is on (plain runs
  at ff_hot with events of 5 to 50 pe, on the channel with the first
  folded-cascode preamplifier), which points to the off plates of the bank.
- At ss_hot the integrator and the follower add 0.13% and 0.07%, and the
  preamplifier's step per pe falls by 0.07%.
- The follower's gain falls near 50 pe, where x comes near the lower edge of
  its window. At ff_cold it falls by 0.10% and takes the INL at fvf_out to
  0.061%, which the band-pass stage partly makes up.

The curvature is the circuit's and not the integration's. The same events at
ff_hot with the time step held at 0.1 ns gave an INL at OUT of 0.120% against
0.118% (plain runs on the channel with the common-source preamplifier).

The bench fits T through zero to the peak of sh_out against the charge, and
divides the square and cube terms by the square and cube of the linear one, so
that T keeps the slope of the AC fits at zero. The fit is within 0.03 mV at every corner. The peak
detector's gain, its square term and the step from the level that OUT follows
up to the pedestal come from the held values of the same events from 5 pe up,
against the peak that the model's follower reaches on each transistor sh_out
pulse. That fit is within 0.03 mV as well.

The model stops short of the transistors in two places. Below 5 pe the step
up to the pedestal softens in the transistors, so against the line through
the linearity row's points they hold a 1-pe event 0.08 to 0.13 mV higher
than the model does. That is the largest residual of their INL, or nearly so
at ff_cold, and the model's INL at the 50 ns setting is 0.008 to 0.016% FS
below theirs at every corner (``make sweep-linearity``, the model beside the
transistors with the band-pass stage extracted, on the present channel, see
Fine linearity in the datasheet). And the curvature depends on the code.
Plain runs at ff_hot with events of 5, 10, 25 and 50 pe, made before the
present preamplifier, gave shaper_k2_per_v of 0.076 at code 1 and 0.035 at
code 7, against 0.054 at code 2, so the model's INL at the other settings is
an estimate.

Parameters
----------

``model/bench.tcl`` measures every parameter on the transistors at one
corner, in ngspice, and writes them to ``params.txt`` in its run folder:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - ``model/decks/ac.sp``
     - The channel in place, with the SiPM model and the 2 pF load. AC ratios
       csa_out/I, fvf_out/csa_out and sh_out/fvf_out from 100 Hz at every code,
       the preamplifier at GAIN = 1, and a 0.1 uA/us ramp of DC input current for
       the follower's headroom (where its slope halves).
   * - ``model/decks/swing.sp``
     - The band-pass stage with the baseline holder on its reference, driven 0.45 V
       each way from the follower's baseline, for its output swing from its own
       baseline.
   * - ``model/decks/blh.sp``
     - The baseline holder with its bias block, its hold node held at the channel's
       level for code 7 and the band-pass stage on it: the current into the hold
       node against sh_out's offset from vcm_sh (a logistic step through it gives
       blh_push_a, blh_leak_a and blh_width_v), and the reference at the OTA's
       input for a test current into the hold node (a one-pole fit gives
       blh_hold_f and blh_vcm_ns). sh_out against the reference at 100 Hz,
       over 1 + G of the code-7 fit, gives blh_ref_gain, which must lie within
       5% of 1.
   * - ``model/decks/peak_det.sp``
     - The peak detector with its bias block, driven by CR-RC2 pulses of 0.02 to 0.4 V
       on the shaper baseline: pedestal, droop over 2 us of HOLD, reset and tracking
       time constants, and the clip level with a 1.5 V pulse.
   * - ``model/decks/servo.sp``
     - The servo with its bias block, its hold and gate held at the channel's
       operating point and its sink at the level of IN: the current into the hold
       node against csa_out's offset from vref_csa (a logistic step through it,
       ``measure::logistic_fit``, gives servo_pull_a, servo_leak_a and
       servo_width_v), the sink current against the gate (servo_gm_s), and the
       hold capacitance at 10 kHz.
   * - ``model/decks/transfer.sp``
     - The channel in place at the 50 ns setting, with events of 1, 2, 5, 10, 20, 30,
       40 and 50 pe and a run with none, every node on one time grid: the curve T,
       and the peak detector's gain, square term and track offset (see Static
       transfer).

Each AC ratio is fitted by Sanathanan-Koerner iterations on the relative error
(``measure::rational_fit``). The script takes the first of a short list of
orders and bands whose fit is stable (``measure::stable``, a Routh test) and
within 3% of the response, and stops with an error when none is. The
preamplifier's Rf and Rf Cf come from a one-pole fit below 50 kHz, and its lag
from the response divided by that pole. The AC deck closes the servo at DC and
holds its gate for AC and for its slow ramp, so that these figures belong to the
preamplifier alone. With the servo left closed, the response below a few kHz
is the servo's, and the one-pole fit fails. It holds the baseline holder's
output in the same way, so that sh_out/fvf_out is the band-pass stage's own
response with its DC path. Each band-pass section has a constant term, and its
fit runs from 100 Hz (see Pole-zero cancellation and baseline holder).

Agreement with the transistors
------------------------------

The command bench ``model`` in ``signoff/noonshaper.toml`` runs the parameter
decks at each corner, builds the model in both simulators, and runs one 25-pe
event at the 50 ns setting with the same RESET and HOLD timing as the function
bench. It simulates the same event on the transistor channel (the band-pass
stage extracted) and prints ``held_error_pct``, the difference of the held
amplitudes above the pedestal as a share of the transistors' amplitude, the
worse of the two simulators. The specification asks for at most 2% at every
corner (row model_agreement).

The two simulators agree to the last printed digit. The model's tests use a
tolerance of 1e-9 between them (``model::disagreement``).

.. list-table:: Held amplitude of a 25-pe event at the 50 ns setting (model bench of the signoff run, band-pass stage extracted, before the pole-zero cancellation and with the transistors' default time step)
   :header-rows: 1

   * - Corner
     - Transistors (mV)
     - Model (mV)
     - Difference (%)
   * - tt
     - 212.56
     - 213.60
     - +0.49
   * - ss_cold
     - 205.09
     - 206.06
     - +0.47
   * - ss_hot
     - 199.75
     - 200.83
     - +0.54
   * - ff_hot
     - 214.47
     - 213.40
     - -0.50
   * - ff_cold
     - 223.38
     - 223.27
     - -0.05

With the static transfer, the model's held value from 20 to 50 pe differs
from the transistors' by the same share as its sh_out peak. That share is the
error of the small-signal gain that the AC fits leave. A further 0.1 to 0.2 mV
comes from the pedestal, because with no event the model's OUT sinks towards
the level it follows, while the transistors' OUT creeps up by about 0.3 mV
before HOLD. The servo moves neither figure, because it does not act within
the 1 us of the event.

The bench now holds the transistors' time step to 0.1 ns. With the default
step of 0.5 ns, the SiPM's EXP sources, which set no breakpoints, lost 0.9% of
their charge at tt, so the transistors' amplitudes in the table are about 0.9%
low and the model's differences about 0.9% too high. With the pole-zero
cancellation and the baseline holder, the bench at tt gives 214.04 mV on the
transistors and 214.24 mV in the model, +0.09% (``signoff sim
signoff/noonshaper.toml model --corner tt``, band-pass stage extracted). The
other corners have not been rerun. Note that the function and linearity
benches still run with the default step.

In that run, on a loaded machine, the transistor channel took 28.4 s for the
event and its pedestal, Icarus 0.41 s and Verilator 0.017 s (build time
excluded).

The servo's figures from the same run:

.. list-table:: Servo parameters (model bench of the signoff run)
   :header-rows: 1

   * - Corner
     - Pull-back (nA)
     - Leak (nA)
     - Width (mV)
     - Sink gain (uS)
   * - tt
     - 45.9
     - 0.73
     - 6.7
     - 4.5
   * - ss_cold
     - 24.5
     - 0.41
     - 5.4
     - 4.7
   * - ss_hot
     - 45.8
     - 0.61
     - 8.9
     - 3.7
   * - ff_hot
     - 56.8
     - 0.73
     - 7.9
     - 4.1
   * - ff_cold
     - 44.3
     - 0.89
     - 4.8
     - 5.4

The baseline holder's figures at tt, from the run with the pole-zero
cancellation (``signoff sim signoff/noonshaper.toml model --corner tt``,
band-pass stage extracted), with the final holder, whose second stage has no
source resistors (the signoff run's model bench).

.. list-table:: Baseline holder parameters at tt (model bench, one corner)
   :header-rows: 1

   * - Parameter
     - Value
   * - blh_push_a
     - 90.3 nA
   * - blh_leak_a
     - 1.73 nA
   * - blh_width_v
     - 0.708 mV
   * - blh_hold_f
     - 14.1 pF
   * - blh_vcm_ns
     - 429 ns
   * - Rest point from the fitted curve
     - +0.14 mV from vcm_sh (+0.12 mV in the channel)
   * - sh_out against the reference at 100 Hz, code 7
     - 1.2123 (1 + G of the fit 1.2122, so blh_ref_gain is 1.0001)

The push and the leak are larger than the 50 nA and 1 nA of the holder's plan.
With n U_T of about 35 mV, the width corresponds to a gain of about 50 from
sh_out to the push pair at tt. Over the corners the width is 0.43 to 0.96 mV,
and 2.05 mV at ff_hot, where the first stage leaves weak inversion. The first
holder, with 264 kOhm in each source of its second stage, had a width of
2.22 mV at tt.

The sink gain is measured at the standing sink of about 0.33 uA, where it is
about a third of what it was with the common-source preamplifier's 3.5 uA
(10.7 to 14.3 uS). With the common-source preamplifier, the model's servo left
1.04 mV at csa_out 25 us after a 10-pe event at tt, against at most 1.17 mV
on the transistors. That comparison was not rerun with the folded cascode.
The transistors now leave at most 0.51 mV, 0.48 mV after 50 us and 0.31 mV
after 100 us at tt (``sim/servo_tail.sp``, plain run, band-pass stage
extracted).

Events at 100 kHz
-----------------

``make rate-run`` compares the model with the transistors under a train of
events. It runs an isolated 10-pe event at 0.5 us and then 20 10-pe events at
a mean rate of 100 kHz from 20 us on (Poisson times, seed 11) on the transistor
channel with the band-pass stage extracted (``sim/rate_run.sp``, tt, a time
step of at most 1 ns), and the model on the same event times with parameters
from the bench at tt. Both read the events as the pile-up sweep does. An event
that finds the channel idle is held 300 ns plus 100 ns per code later, OUT is
sampled 80 ns after HOLD against the idle pedestal (OUT 180 ns after the first
release of RESET), and RESET follows for 200 ns. Events within that dead time
add their charge only. Each transistor run took about 5.5 min of CPU.

.. include:: results/rate_run.rst

The model follows the transistors event by event. Its heights differ from
theirs by a nearly constant amount, -0.37 mV at the 50 ns setting and
+0.72 mV at 175 ns, which is its error on the isolated event (-0.4% and
+0.8%). Against its own isolated event, its error differs from the
transistors' by at most 0.48 percentage points at 50 ns and 0.37 at 175 ns
(0.93 for the event that the next one follows 0.46 us later), and both read
the same events within 1%: all 19 at 50 ns and 17 of 18 at 175 ns. The one
miss reads 34.9% high on the transistors and 34.0% in the model, because the
next event arrives before its hold. Every other event reads within 0.51% of
the isolated one on the transistors, the largest errors after predecessors
1.5 to 2.5 us ahead.

The run was made with the servo's 30 pF hold capacitor and the final holder.
With 10 pF and the first holder the same run read 15 of 18 events within 1%
at 175 ns, with errors of 0.1 to 1.5% low after close predecessors, from the
servo's ramp under the events. The hold node before the events rises by up to
0.52 mV on the transistors and 0.51 mV in the model over the run, as the
holder makes up the servo's share.

Running it
----------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make model``
     - builds both simulators into ``build/model``
   * - ``make model-test``
     - the model's tests with known answers, in both simulators
   * - ``tclsh model/bench.tcl CORNER DIR``
     - the parameters and the comparison at one corner, outside signoff, with the
       band-pass stage extracted (``make channel-extracted`` first); add ``params``
       to stop after the parameters
   * - ``make sweep-linearity``
     - held peak from 1 to 50 pe in 0.5 pe steps, every code and corner, and the
       transistors' linearity deck (``sim/linearity.sp``) at every corner
   * - ``make sweep-pileup``
     - 10-pe events at random times from 10 kHz to 4 MHz, tt and ss_hot, codes 2
       and 7
   * - ``make rate-run``
     - 20 10-pe events at 100 kHz after an isolated one, on the transistor channel
       (``sim/rate_run.sp``, band-pass stage extracted) and in the model on the same
       event times, tt, codes 2 and 7, outside CI
   * - ``make sweep-darkcount``
     - 2 uA of dark current as 1-pe pulses at random times, at every corner, with
       and without crosstalk, and with a mean-following servo for comparison:
       csa_out's level and spread, and 50-pe events against an isolated one

The sweeps and the rate run write their results to ``doc/results``
(``linearity.csv``, ``linearity_summary.csv``, ``linearity_transistors.csv``,
``pileup.csv`` and ``rate_run.csv``, with tables made by
``scripts/results_tables.tcl``). The datasheet gives the sweeps in its sections
Undershoot and pile-up, GAIN = 1 and Fine linearity, and this guide gives the
rate run in Events at 100 kHz. Each sweep starts the parameter bench of every
corner at once, and the linearity sweep also the transistors' run of every
corner. Each holds one ngspice, so on a shared machine you can run fewer at a
time with ``make sweep-linearity SWEEP_JOBS=2``.

To place the model in a testbench of your own, use ``noonshaper_pins``. It
advances one step of 0.25 ns at every rising edge of ``clk``, so your clock
must have a period of 0.25 ns of your own time base, and it reads its
parameter file from ``+params=PATH`` like the stimulus testbench.
``tests/cases/model_pins_tb.sv`` is an example, and ``model::build`` builds
it when you give it a testbench and its top module.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - clk
     - input logic
     - one model step at every rising edge
   * - tau
     - input logic [2:0]
     - TAU code 1 to 7 (0 stops the run)
   * - gain, hold, reset
     - input logic
     - the GAIN, HOLD and RESET pins
   * - charge_pc
     - input real
     - charge into IN during this step, in pC (0.16 pC per pe)
   * - sh
     - output real
     - shaper output, excursion from its baseline (V)
   * - out
     - output real
     - OUT (V)

A stimulus file holds one command a line (``code``, ``gain``, ``reset``,
``hold``, ``event``, ``current``, ``sample``, ``probe``, ``end``, each with its
time in ns), and the testbench prints ``NAME = value`` for every sample. A
probe prints csa, fvf, sh, OUT, the servo's added sink current and the baseline
holder's hold node excursion. See
``tests/cases/model_*.stim`` for examples.

Planted circuit faults
----------------------

Two circuit faults are planted by the signoff run, each a patch applied to a
copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - swapped_bank_bits
     - the 14 Cu and 28 Cu bits of the integrator bank wired to each other's code bits
     - tp_line, the peaking times leave their line
   * - feedback_cap_oversized
     - the preamplifier's Cf placed with 48 units in place of 24 (60 pF), the
       count of both capacitors of the 100-pe range
     - function_tt, 5.47 mV/pe against at least 6 (signoff run, tt)

The second one moves the model. With the patch applied to a copy and the
model bench run there at tt (``signoff sim signoff/noonshaper.toml model
--corner tt``, band-pass stage extracted), the measured decay time Rf Cf rose
from 4543 to 9025 ns while Rf stayed at 149.5 kOhm, and the model's held
amplitude of a 25-pe event fell from 213.6 mV (the signoff run's model bench
at tt) to 139.2 mV. The transistors gave 138.5 mV, so the model still agreed
within 0.5%.
