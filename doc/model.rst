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
     - csa = -I Rf / (1 + s Rf Cf) x lag(s), one pair of Rf and Rf Cf for each GAIN
   * - Integrator and follower
     - fvf = integrator_c(s) x csa, clipped to [fvf_low_v, fvf_high_v]
   * - Band-pass stage
     - sh = bandpass_c(s) x fvf, clipped to [shaper_low_v, shaper_high_v]
   * - Peak detector, tracking
     - OUT rises towards vcm_v + pd_track_offset_v + pd_gain x sh with pd_track_ns,
       and falls at pd_sink_v_per_us when the input is lower
   * - Peak detector, HOLD
     - OUT moves at pd_droop_v_per_us
   * - Peak detector, RESET
     - OUT settles to the pedestal vcm_v + pd_offset_v with pd_reset_ns, and never
       rises above pd_high_v

Q/Cf is the step height of the preamplifier (Cf = Rf Cf / Rf), and its decay
with Rf Cf (about 4.5 us at tt) is what leaves the undershoot after every pulse
(see Limits of use). The lag of the preamplifier holds the input pole of the
SiPM capacitance and the fixed zero of Rz, which set the shortest peaking time.
The pedestal sits a few millivolts above the level that OUT follows on a rising
input (pd_track_offset_v is lower than pd_offset_v), so a held value is about
0.9 mV below pd_gain times the shaper peak.

The model holds no noise and no nonlinearity of the amplifiers. Between its
clip levels it is linear, so its INL shows only where the range ends. When the
code changes during a run, the filter states carry over to the new bank, which
is a transient of its own rather than the circuit's.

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
       csa_out/I, fvf_out/csa_out and sh_out/fvf_out at every code, the preamplifier
       at GAIN = 1, and a 0.1 uA/us ramp of DC input current for the follower's
       headroom (where its slope halves).
   * - ``model/decks/swing.sp``
     - The band-pass stage driven 0.45 V each way from the follower's baseline, for
       its output swing.
   * - ``model/decks/peak_det.sp``
     - The peak detector with its bias block, driven by CR-RC2 pulses of 0.02 to 0.4 V
       on the shaper baseline: gain and track offset from a line through the held
       heights, pedestal, droop over 2 us of HOLD, reset and tracking time constants,
       and the clip level with a 1.5 V pulse.

Each AC ratio is fitted by Sanathanan-Koerner iterations on the relative error
(``measure::rational_fit``). The script takes the first of a short list of
orders and bands whose fit is stable (``measure::stable``, a Routh test) and
within 3% of the response, and stops with an error when none is. The
preamplifier's Rf and Rf Cf come from a one-pole fit below 50 kHz, and its lag
from the response divided by that pole.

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

.. list-table:: Held amplitude of a 25-pe event at the 50 ns setting (model bench of the signoff run, band-pass stage extracted)
   :header-rows: 1

   * - Corner
     - Transistors (mV)
     - Model (mV)
     - Difference (%)
   * - tt
     - 198.59
     - 199.44
     - 0.43
   * - ss_cold
     - 190.60
     - 191.69
     - 0.57
   * - ss_hot
     - 184.54
     - 185.59
     - 0.57
   * - ff_hot
     - 201.87
     - 199.62
     - -1.12
   * - ff_cold
     - 212.33
     - 211.51
     - -0.39

The transistor chain's gain grows by about 0.85% from 2.5 pe to 25 pe at
ff_hot, which a linear model cannot follow, so that corner keeps the largest
difference. At tt the transistor channel took 13.8 s of wall time for the
event and its pedestal, Icarus 1.39 s and Verilator 0.018 s, on a loaded
machine. Verilator was about 760 times faster than the transistors and Icarus
about 10 times (one run, build time excluded).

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
     - held peak from 1 to 50 pe in 0.5 pe steps, every code and corner
   * - ``make sweep-pileup``
     - 10-pe events at random times from 10 kHz to 4 MHz, tt, codes 2 and 7

The sweeps write their results to ``doc/results`` (``linearity.csv``,
``linearity_summary.csv`` and ``pileup.csv``, with tables for the datasheet
made by ``scripts/results_tables.tcl``). The datasheet gives them in its
sections Undershoot and pile-up, GAIN = 1 and Fine linearity.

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
``hold``, ``event``, ``sample``, ``probe``, ``end``, each with its time in ns),
and the testbench prints ``NAME = value`` for every sample. See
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
     - the preamplifier's Cf placed with 36 units in place of 24 (45 pF)
     - function_tt, 5.60 mV/pe against at least 6 (signoff run, tt)

The second one moves the model. With the patch applied to a copy and
``tclsh model/bench.tcl tt DIR`` run there (band-pass stage
extracted), the measured Rf Cf rose from 4548 to 6793 ns while Rf stayed at
149.7 kOhm, and the model's held amplitude of a 25-pe event fell from 199.4 mV
(the signoff run's model bench at tt) to 142.3 mV. The transistors gave
141.6 mV, so the model still agreed within 0.5%.
