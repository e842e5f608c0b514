Corner crossings
================

The channel is signed off at its locked corners. The specification's ranges
(1.62 to 1.98 V, -40 to 85 C, process ss, tt and ff, resistors and MIM
capacitors high or low) also allow corners that lie between them, where
transistors and passives move apart or the supply is low at the fast
corner. Before the corners count as closed, every block's shortest bench and
the channel benches peaking and function run once at these crossings,
outside CI.

Crossings
---------

Six crossings are run:

- ss_cold (ss, 1.62 V, -40 C, res and cap high), the locked corner.
- ff_hot at 1.62 V (ff, 85 C, res and cap low), the locked corner ff_hot
  with its supply lowered. It is run through ``signoff sim`` with
  ``--at vdd=1.62``, like ss_cold.
- ss_cold_lowrc and ss_hot_lowrc (ss, 1.62 V, res and cap low, at -40 C and
  85 C).
- ff_cold_highrc and ff_hot_highrc (ff, 1.98 V, res and cap high, at -40 C
  and 85 C).

``--at`` cannot set the resistor and capacitor corners, so the last four are
plain runs of ``scripts/run_deck.tcl`` at the corners of the same names in
``scripts/corner.tcl``. Plain runs read the kit with the same ngspice init
lines as signoff, and take the band-pass stage from its extracted layout
(``build/noonshaper_extracted.spice``), as the signoff runs do.

Running the crossings
---------------------

Run the whole set from the repository root:

.. code-block:: sh

   make crossings

The target draws and extracts the band-pass stage and builds the channel
netlists if they are out of date, then runs 48 simulations (eight benches at
six crossings), at most three at once with one ngspice thread each. It takes
about 15 minutes, most of them in the band-pass step bench on the extracted
layout. It prints each start and finish, then one table with the block, bench,
crossing, figure, value and outcome. It exits non-zero if a run fails,
prints no figure or misses its criterion, and lists those cases.

Plain runs are kept in ``build/runs/crossings/CROSSING/BENCH``. Signoff runs
are kept in ``build/signoff/crossings.sim.BENCH.CROSSING``, and their output
is copied to ``console.log`` in the plain-run folder of the same name. The
block benches are listed in ``sim/blocks/crossings.toml``, which includes the
channel's signoff configuration.

Criteria
--------

The peaking times and the held gain are judged against the windows of the
specification's rows (tp_25 to tp_175, tp_line and function). Every block
bench is judged against what it is meant to show:

- ``bias_op`` must deliver every block current within 10% of 10 uA.
- ``preamp_op`` must keep the input quarters M1 and M1A, the PMOS copy M3,
  the cascodes M6 and M8, the mirror M10 and the tail M11 saturated over the
  idle transient with the servo closed (the smallest VDS - VDSAT is above 0).
- ``integrator_rc`` must make each code slower than the one below it, with
  the time constants of codes 1 to 7 within 6% of their least-squares line.
- ``fvf_window`` must reach 0.33 V below vref_csa (the fall of x in a 50-pe
  event) and 0.2 V above it, with vref_csa from ``bias_op`` at the same
  crossing.
- ``bandpass_step`` must keep the gain of the -250 mV step within 2% of that
  of the -10 mV step, and ``out`` must reach 0.2 V and 0.75 V, the ends of
  the peak detector's input range.
- ``peak_det_follow`` must hold with a gain of 0.98 to 1.02, a spread of the
  held error over 0.2 to 0.75 V of at most 11 mV (a 2% gain error over that
  range) and a held nonlinearity of at most 1%.

``bandpass_step`` was chosen over ``bandpass_op`` because the operating
point alone does not show that the stage passes a pulse. It runs in about
20 s.

Results
-------

Every figure below comes from one run of ``make crossings``, with the
band-pass stage from its extracted layout and every other block from its
schematic. The peaking times are listed for codes 1 to 7. The
band-pass ratio is the gain of the large step over that of the small one.

Every block works and every row is met at all six crossings.

The whole set was rerun on the recycling folded-cascode preamplifier
(``make crossings``, 9 min 34 s wall). The rows of the other blocks did not
change, because those blocks did not.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 46 12

   * - Block
     - Bench
     - Crossing
     - Figure
     - Outcome
   * - bias
     - bias_op
     - ss_cold
     - ib 9.46 uA, vref_csa 1.110 V, vcm_sh 0.262 V
     - working
   * - bias
     - bias_op
     - ff_hot at 1.62 V
     - ib 9.75 uA, vref_csa 1.102 V, vcm_sh 0.222 V
     - working
   * - bias
     - bias_op
     - ss_cold_lowrc
     - ib 9.46 uA, vref_csa 1.110 V, vcm_sh 0.196 V
     - working
   * - bias
     - bias_op
     - ss_hot_lowrc
     - ib 9.71 uA, vref_csa 1.176 V, vcm_sh 0.214 V
     - working
   * - bias
     - bias_op
     - ff_cold_highrc
     - ib 9.91 uA, vref_csa 1.056 V, vcm_sh 0.282 V
     - working
   * - bias
     - bias_op
     - ff_hot_highrc
     - ib 10.04 uA, vref_csa 1.113 V, vcm_sh 0.304 V
     - working
   * - preamp
     - preamp_op
     - ss_cold
     - smallest VDS - VDSAT 76 mV
     - working
   * - preamp
     - preamp_op
     - ff_hot at 1.62 V
     - smallest VDS - VDSAT 93 mV
     - working
   * - preamp
     - preamp_op
     - ss_cold_lowrc
     - smallest VDS - VDSAT 65 mV
     - working
   * - preamp
     - preamp_op
     - ss_hot_lowrc
     - smallest VDS - VDSAT 79 mV
     - working
   * - preamp
     - preamp_op
     - ff_cold_highrc
     - smallest VDS - VDSAT 134 mV
     - working
   * - preamp
     - preamp_op
     - ff_hot_highrc
     - smallest VDS - VDSAT 136 mV
     - working
   * - integrator
     - integrator_rc
     - ss_cold
     - 29.6 to 179.0 ns, smallest step 24.8 ns, 0.10% from the line
     - working
   * - integrator
     - integrator_rc
     - ff_hot at 1.62 V
     - 19.3 to 112.5 ns, smallest step 15.5 ns, 0.05% from the line
     - working
   * - integrator
     - integrator_rc
     - ss_cold_lowrc
     - 17.6 to 102.6 ns, smallest step 14.1 ns, 0.06% from the line
     - working
   * - integrator
     - integrator_rc
     - ss_hot_lowrc
     - 18.8 to 109.0 ns, smallest step 15.0 ns, 0.06% from the line
     - working
   * - integrator
     - integrator_rc
     - ff_cold_highrc
     - 30.5 to 184.8 ns, smallest step 25.6 ns, 0.10% from the line
     - working
   * - integrator
     - integrator_rc
     - ff_hot_highrc
     - 32.4 to 196.3 ns, smallest step 27.2 ns, 0.04% from the line
     - working
   * - fvf
     - fvf_window
     - ss_cold
     - 0.747 to 1.538 V around vref_csa of 1.110 V
     - working
   * - fvf
     - fvf_window
     - ff_hot at 1.62 V
     - 0.690 to 1.367 V around vref_csa of 1.102 V
     - working
   * - fvf
     - fvf_window
     - ss_cold_lowrc
     - 0.747 to 1.538 V around vref_csa of 1.110 V
     - working
   * - fvf
     - fvf_window
     - ss_hot_lowrc
     - 0.758 to 1.468 V around vref_csa of 1.176 V
     - working
   * - fvf
     - fvf_window
     - ff_cold_highrc
     - 0.695 to 1.455 V around vref_csa of 1.056 V
     - working
   * - fvf
     - fvf_window
     - ff_hot_highrc
     - 0.683 to 1.379 V around vref_csa of 1.113 V
     - working
   * - bandpass
     - bandpass_step
     - ss_cold
     - ratio 1.008, out 0.193 to 0.838 V
     - working
   * - bandpass
     - bandpass_step
     - ff_hot at 1.62 V
     - ratio 1.014, out 0.191 to 0.810 V
     - working
   * - bandpass
     - bandpass_step
     - ss_cold_lowrc
     - ratio 1.012, out 0.194 to 0.825 V
     - working
   * - bandpass
     - bandpass_step
     - ss_hot_lowrc
     - ratio 1.011, out 0.193 to 0.820 V
     - working
   * - bandpass
     - bandpass_step
     - ff_cold_highrc
     - ratio 1.003, out 0.192 to 0.833 V
     - working
   * - bandpass
     - bandpass_step
     - ff_hot_highrc
     - ratio 1.007, out 0.189 to 0.825 V
     - working
   * - peak_det
     - peak_det_follow
     - ss_cold
     - gain 0.991, spread 4.8 mV, INL 0.036%
     - working
   * - peak_det
     - peak_det_follow
     - ff_hot at 1.62 V
     - gain 0.988, spread 5.9 mV, INL 0.105%
     - working
   * - peak_det
     - peak_det_follow
     - ss_cold_lowrc
     - gain 0.994, spread 3.2 mV, INL 0.043%
     - working
   * - peak_det
     - peak_det_follow
     - ss_hot_lowrc
     - gain 0.990, spread 5.0 mV, INL 0.075%
     - working
   * - peak_det
     - peak_det_follow
     - ff_cold_highrc
     - gain 0.994, spread 3.2 mV, INL 0.038%
     - working
   * - peak_det
     - peak_det_follow
     - ff_hot_highrc
     - gain 0.988, spread 6.1 mV, INL 0.078%
     - working
   * - channel
     - peaking
     - ss_cold
     - 57.7 / 106.0 / 153.1 / 201.3 / 251.4 / 298.6 / 345.2 ns, 0.57% from the line
     - met
   * - channel
     - peaking
     - ff_hot at 1.62 V
     - 48.0 / 85.9 / 119.4 / 151.8 / 184.6 / 214.6 / 244.0 ns, 1.83% from the line
     - met
   * - channel
     - peaking
     - ss_cold_lowrc
     - 42.0 / 76.0 / 106.1 / 135.4 / 165.2 / 192.3 / 219.0 ns, 1.73% from the line
     - met
   * - channel
     - peaking
     - ss_hot_lowrc
     - 45.9 / 82.8 / 115.3 / 146.8 / 178.6 / 207.6 / 236.1 ns, 1.92% from the line
     - met
   * - channel
     - peaking
     - ff_cold_highrc
     - 58.3 / 107.6 / 155.8 / 206.0 / 257.6 / 306.5 / 354.4 ns, 0.66% from the line
     - met
   * - channel
     - peaking
     - ff_hot_highrc
     - 64.1 / 117.7 / 169.5 / 223.0 / 277.9 / 329.9 / 381.0 ns, 0.58% from the line
     - met
   * - channel
     - function
     - ss_cold
     - 8.14 mV/pe
     - met
   * - channel
     - function
     - ff_hot at 1.62 V
     - 8.13 mV/pe
     - met
   * - channel
     - function
     - ss_cold_lowrc
     - 8.61 mV/pe
     - met
   * - channel
     - function
     - ss_hot_lowrc
     - 8.32 mV/pe
     - met
   * - channel
     - function
     - ff_cold_highrc
     - 8.27 mV/pe
     - met
   * - channel
     - function
     - ff_hot_highrc
     - 7.99 mV/pe
     - met

The smallest margins are these:

- tp_25 is 64.1 ns and tp_50 is 117.7 ns at ff_hot_highrc, against at most
  80 ns and 140 ns.
- tp_175 is 219.0 ns at ss_cold_lowrc, against at least 210 ns. That is
  4.3% above the window's end, less than the 5% kept at the locked corners.
- The fvf window starts 31 mV below vref_csa - 0.33 V at ff_cold_highrc
  (33 mV at ss_cold and ss_cold_lowrc), and ends 65 mV above vref_csa + 0.2 V
  at ff_hot at 1.62 V.
- vcm_sh is 0.196 V at ss_cold_lowrc, just below the 0.2 V that the Ports
  section of the peak detector guide gives as the low end of its input range.
  It is not judged here. The follower bench starts from a 0.192 V baseline
  and works at that crossing, and the channel holds 8.61 mV/pe there.

What was not run
----------------

- The other channel benches (walk, linearity, noise, droop, power,
  stability and late) and the other block benches, among them every loop-gain
  bench, were not run at the crossings.
- Mismatch was not run. The signoff runs use ``--samples 0``, which leaves
  out the rows with samples.
- Crossings other than the six above were not run, for example ss at
  1.98 V, ff at 1.62 V and -40 C, tt with high or low passives, and
  resistors and capacitors at opposite corners.
- Only the band-pass stage is drawn, so every other block is simulated from
  its schematic.
