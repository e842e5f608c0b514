# noonshaper

noonshaper is one SiPM readout channel for a PET detector chip, in SKY130 at
1.8 V. A charge preamplifier integrates the SiPM charge, a CR-RC2 shaper with
seven shaping times from 25 to 175 ns forms a unipolar pulse, and a peak
detector holds its height for an ADC. All three shaper time constants use one
res_high_po unit resistor and binary-weighted MIM banks on one 3-bit code, so
the settings track over process and temperature. Every block is drawn at
transistor level as an xschem schematic, the band-pass stage is drawn in
Magic, and a real-number SystemVerilog model of the channel runs in Icarus
Verilog and Verilator. The channel has no logic. The datasheet is
`doc/datasheet.rst`.

```
          IBIAS --> bias --> (currents to every block, vref_csa, vref_in, vcm_sh)

              +---------+  csa_out  +------------+  x  +-----+  fvf_out  +----------+  sh_out  +----------+
 SiPM     +-->| preamp  |-----+---->| integrator |---->| fvf |---------->| bandpass |----+---->| peak_det |--> OUT (2 pF)
 320 pF --+   | Cf, Rf  |     |     | R1, C1 bank|     +-----+           | C2||Rpz  |    |     | hold,    |
 50 ohm   |   +---------+     |     +------------+                     | R3||C3   |    |     | reset    |
   IN ----+  GAIN, vref_in    |          TAU[2:0]                      +----------+    |     +----------+
          |   +---------+     |                                    vcm_bp ^  TAU[2:0]  |      HOLD  RESET
          +---| servo   |<----+  vref_csa                           +----------+       |
         sink +---------+                                           |   blh    |<------+  vcm_sh
                                                                    +----------+
```

A positive charge into IN pulls csa_out down by Q/Cf. The inverting band-pass
stage turns the pulse positive at sh_out, and the peak detector holds its
peak on OUT. The preamplifier is a recycling folded-cascode OTA with IN on one
input and vref_in on the other, so IN rests at vref_in, about 50 mV under
vref_csa (1.01 to 1.12 V over the corners). The baseline servo sinks the DC
current at IN that places the top of csa_out at vref_csa (about 1.1 V), a
standing 0.28 to 0.38 uA through Rf, and a SiPM's dark current on top of it.
It follows only the top of csa_out, which pulses never lift.

Each C2 bank bit of the band-pass stage carries a pole-zero resistor Rpz with
Rpz C2 = (Rf + Rz) Cf, so a pulse leaves no undershoot, and a second Rf
switches in with the second Cf so that this holds in both ranges. Rpz gives
the stage a small DC gain from fvf_out, so the baseline holder (blh) compares
sh_out with vcm_sh and moves the band-pass stage's reference until sh_out's
baseline sits at vcm_sh. It is one-sided, so a pulse moves it only at the
pace of a 2 nA leak.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 10 uA bias current, sourced into the pin |
| IN | input | SiPM anode, DC-coupled, held at vref_in (1.01 to 1.12 V over corners). Takes a dark current of several uA |
| TAU[2:0] | input | shaping code 1 to 7 (25 to 175 ns). Code 0 turns the band-pass stage off |
| GAIN | input | 0: 50-pe range, Cf = 30 pF. 1: 100-pe range, a second 30 pF is switched in |
| HOLD | input | 1: the peak detector ignores its input and keeps OUT |
| RESET | input | 1: OUT is cleared to the shaper baseline |
| OUT | output | held peak, for a 2 pF load |

Static pins are CMOS levels. The subcircuit is `noonshaper` with the pins
`in out tau0 tau1 tau2 gain hold reset ibias vdd vss`.

## Results

Every figure below comes from one run of `signoff run signoff/noonshaper.toml`
as `make test` runs it, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high), ff_hot
(1.98 V, 85 C, res and cap low) and ff_cold (1.98 V, -40 C, res and cap low).
The band-pass stage is simulated from its extracted layout (Magic, wiring
capacitance only) and every other block from its schematic (transistors with
junction areas and estimated wire loads). The worst value over the corners
that a row names is given.

| Figure | Worst (corner) | Limit | Bench |
|---|---|---|---|
| Peaking time, 25 ns setting | 63.4 ns (ss_hot) | at most 80 | peaking |
| Peaking time, 50 ns setting | 78.0 (ff_cold) to 116.6 ns (ss_hot) | 60 to 140 | peaking |
| Peaking time, 75 ns setting | 109.2 (ff_cold) to 168.0 ns (ss_hot) | 90 to 210 | peaking |
| Peaking time, 100 ns setting | 140.1 (ff_cold) to 221.6 ns (ss_hot) | 120 to 280 | peaking |
| Peaking time, 125 ns setting | 171.2 (ff_cold) to 275.9 ns (ss_hot) | 150 to 350 | peaking |
| Peaking time, 150 ns setting | 200.3 (ff_cold) to 328.3 ns (ss_hot) | 180 to 420 | peaking |
| Peaking time, 175 ns setting | 228.2 (ff_cold) to 379.1 ns (ss_hot) | 210 to 490 | peaking |
| Peaking times 50 to 175 ns from their line | 1.58% (ff_hot) | at most 6% | peaking |
| Peaking-time walk, 1 to 50 pe | 0.20% (ff_hot) | at most 3% | walk |
| Held-peak INL, 1 to 50 pe | 0.097% FS (ff_hot) | at most 1% | linearity |
| Held-peak INL over mismatch, 6 seeds | 0.058% FS (tt) | at most 1% | linearity |
| Input-referred noise, 50 ns setting (.noise estimate) | 0.0615 pe rms (ss_hot), 0.0554 (tt) | at most 0.1 (stretch 0.07) | noise |
| Droop of a 50-pe value after 2 us | 0.11% (ff_hot) | at most 1% | droop |
| Idle power | 3.52 mW (tt) | at most 5.4 (stretch 3.6) | power |
| Held gain, 10 pe, 50 ns setting | 8.44 mV/pe (tt), 7.90 (ss_hot) | 6 to 15 at tt, 5 to 18 | function |
| Phase margin, preamplifier with the SiPM | 107.6 deg (ss_hot) | at least 45 | stability |
| Phase margin, the preamplifier's recycling diode loop | 74.1 deg (ff_cold) | at least 45 | stability |
| Phase margin, fvf | 58.6 deg (ff_cold) | at least 45 | stability |
| Phase margin, band-pass stage at 25 / 175 ns | 74.4 / 57.4 deg (ff_cold) | at least 45 | stability |
| Phase margin, peak detector at 0.5 and 25 uA | 57.3 deg (ff_cold) | at least 45 | stability |
| A 1-pe event after 100 us of waiting, against one after 200 ns | 0.14 mV (ff_hot) | at most 4 mV | late |
| Held-peak INL with 2 uA of DC input current | 0.097% FS (ff_hot) | at most 1% | dc_input |
| Held gain with 2 uA of DC input current | 7.90 (ss_hot) to 8.94 mV/pe | 5 to 18 | dc_input |
| Held-peak INL with GAIN = 1, 2 to 100 pe | 0.097% FS (ff_hot) | at most 1% | gain1 |
| Peaking-time shift with GAIN = 1, 2 to 100 pe | 0.74% (ss_cold) | at most 3% | gain1 |
| Phase margin, baseline servo, 0 and 2 uA, both GAIN states | 86.8 deg (ff_cold) | at least 45 | servo |
| Tail after the pulse, 50 pe at codes 1, 2, 7 and 100 pe with GAIN = 1 | 0.56% of the peak (ff_hot) | at most 1% | tail |
| The same with 2 uA of DC input current, code 7 | 0.56% of the peak (ff_hot) | at most 1% | tail |
| Phase margin, baseline holder, codes 1, 2 and 7 | 84.9 deg (ff_cold) | at least 45 | blh |
| OUT's pedestal against vcm_sh, codes 1, 2 and 7 | 6.3 mV (ss_hot) | within 20 mV | pedestal |
| Peaking times 50 to 175 ns from their line, 6 mismatch seeds | 1.49% (ff_cold) | at most 6% | peaking |
| Held gain over 6 mismatch seeds | 8.34 to 8.58 mV/pe (tt) | 6 to 15 | function |
| Pedestal at OUT against vcm_sh, 6 mismatch seeds | mean 5.7 mV, sigma 5.4 mV (tt) | mean within 20 mV, sigma at most 10 mV | function |
| Held amplitude of a 25-pe event, model against transistors | 0.17% (ff_cold), 0.10% (tt) | at most 2% | model |

The peaking windows keep 20.8% of margin on tp_25 (ss_hot), 16.7% on the
upper end of tp_50 (ss_hot) and 8.7% on tp_175 (ff_cold). The model row is
judged on the behavioural model against the transistors. Every row, the
stretch rows included, is met, and the pending list is empty. The stretch
power is met with 0.08 mW to spare. The pedestal is not trimmed. The tail,
holder and pedestal rows are the project's own, beyond the specification.

Power at tt by block for the three preamplifiers this channel has had
(`make block DECK=sim/power_blocks.sp CORNER=tt VIEW=extracted`, plain runs of
the schematic with the band-pass stage extracted). The common-source
preamplifier and its servo were retired because the specification names a
folded-cascode OTA, the plain folded cascode met every row but the stretch
power, and the recycling folded cascode is the channel as it stands, last
with the pole-zero resistors and the baseline holder.

| Block | Common-source (mW) | Plain folded cascode (mW) | Recycling folded cascode (mW) | With the holder (mW) |
|---|---|---|---|---|
| preamp | 1.506 | 3.131 | 2.298 | 2.298 |
| servo | 0.007 | 0.004 | 0.004 | 0.004 |
| bias | 0.141 | 0.141 | 0.141 | 0.146 |
| fvf | 0.200 | 0.200 | 0.200 | 0.200 |
| bandpass | 0.697 | 0.697 | 0.697 | 0.696 |
| blh | | | | 0.009 |
| peak_det | 0.144 | 0.144 | 0.144 | 0.144 |
| IBIAS pin | 0.018 | 0.018 | 0.018 | 0.018 |
| Total | 2.713 | 4.336 | 3.503 | 3.515 |

The band-pass stage alone is signed off by `signoff run
signoff/bandpass.toml`: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match, and the lowest phase margin of its loop
over codes 1 to 7 on the extracted layout, 57.1 deg at ff_cold (limit 45),
with the baseline holder setting its reference. Its drawn area is 43,957 um2
(250.0 by 175.8 um), 34,879 um2 before the row of pole-zero resistors was
added, with 1,970 fF of extracted wiring capacitance. The whole channel is
not drawn. Its devices and MIM capacitors add up to 119,200 um2 (101,900 um2
of MIM), and with the MIM at the drawn array pitch (2.2 times its area) and
the other devices at four times theirs, the channel is estimated at 0.29 mm2
(`make area`, from the schematics). The drawn band-pass stage takes about 4.5
times its device area, so an uncompacted channel would come nearer 0.54 mm2.

![band-pass layout](doc/bandpass_layout.png)

## Set-up

You need GNU make, Tcl 8.6 with tcllib, ngspice 45, xschem, Magic, KLayout
(with its Python module under `$PYTHON_EXE`, for the layout picture only),
Icarus Verilog and Verilator (for the model), the SKY130 kit under
`$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command, which
runs Magic, KLayout and netgen on the drawn block. The datasheet plots need
gnuplot, which `make plots` installs from Debian's packages (gnuplot-nox)
when it is missing.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF
OPEN` means that everything that fails stands in the pending list.

Two commands do all the work:

```
make          # netlists the blocks, writes the channel and simulates it at tt, 50 ns setting, 1, 10 and 50 pe
make test     # measurement tests, the band-pass layout, then signoff run on every configuration in signoff/, then the pending list
```

`.ci/run` installs what it uses and calls `make test`.

While you design, `make sim BENCH=peaking CORNER=ss_hot` runs one bench at
one corner through signoff (it first builds the channel netlist and the
band-pass layout that signoff reads), and `make block DECK=sim/blocks/fvf_loop.sp
CORNER=ss_cold` runs one plain deck, with the same ngspice init lines as
signoff. Add `VIEW=extracted` to take the band-pass stage from its extracted
layout (`make channel-extracted` writes that channel netlist). `make layout`
draws the band-pass stage into `build/layout/bandpass.gds`, and `make
layout-png` redraws `doc/bandpass_layout.png` from it.

Outside CI, `make review` runs the design-review checks and keeps their output
in `build/review.log`, `make crossings` runs the block and channel benches at
the corner crossings (`doc/crossings.rst`), and `make area` prints the device
area of every block and the channel estimate. `make undershoot` and `make
dc-current` measure the tail after a pulse and the largest DC input current
on the transistors (`doc/limits_of_use.rst`). `make startup`, `make
servo-rate` and `make dark-train` run the baseline servo from power-up, under
10-pe events at 100 kHz and under dark current as 1-pe pulses
(`doc/servo_runs.rst`). Each of these targets and the model sweeps below first
extracts the band-pass stage through signoff, and two extractions cannot run
at once, so start them one after another (or run their scripts under
`scripts/` directly once `make channel-extracted` has run).

The behavioural model (`doc/model.rst`) has its own commands:

```
make model              # builds the model in Icarus Verilog and Verilator (build/model)
make model-test         # the model's tests with known answers, in both simulators
make sweep-linearity    # 1 to 50 pe in 0.5 pe steps, every setting and corner, beside the transistors' INL (doc/results)
make sweep-pileup       # 10-pe events at random times, 10 kHz to 4 MHz, tt and ss_hot (doc/results)
make rate-run           # about 20 10-pe events at 100 kHz on the transistors against the model, tt (doc/results)
make sweep-darkcount    # 2 uA of dark current as 1-pe pulses, every corner (doc/results)
make plots              # the datasheet plots and table from the last signoff run and the sweeps
```

`tclsh model/bench.tcl CORNER DIR` measures the model's parameters at
one corner and compares the model with the transistors, as the `model` bench
of the signoff run does. The sweeps start the bench of every corner at once,
each with its own ngspice, and `make sweep-linearity SWEEP_JOBS=2` runs two
at a time instead.

## Pending list

`signoff/pending` lists every row of the specification that is not met yet
and every part that is not built yet, each with its reason. `make test`
prints it after the sign-off. It is empty now.

## Where things are

| Folder | What it holds |
|---|---|
| design/ | one xschem schematic per block, with the reason for each device size beside it, and the band-pass layout script (bandpass.tcl) |
| sim/ | the channel testbenches, one per bench of the signoff configuration, the bench sources (force.spice) and the measurements (measure.tcl, figures.tcl); sim/blocks/ holds the block testbenches and the configuration that the crossings run through, sim/review/ the design-review runs |
| model/ | the real-number SystemVerilog model (noonshaper.sv) and its testbench, its runner (runner.tcl), its parameter bench (bench.tcl) and the decks that bench runs (decks/) |
| scripts/ | the run harness (channel.tcl, run_deck.tcl, corner.tcl), the studies outside CI (crossings, DC current, area, the model sweeps, and the servo runs with their job runner and Poisson pulse trains) and the report generators (results tables, plots, datasheet table, layout picture) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurements and of the model (inputs in tests/cases), and the planted faults (tests/faults) |
| doc/ | the datasheet, the block guides, the model guide, the limits of use, the servo runs, the design review and the notes on design failures (doc/notes); doc/results and doc/plots hold the sweep results and plots that the scripts write |
