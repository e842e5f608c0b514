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
          IBIAS --> bias --> (10 uA to every block, vref_csa, vcm_sh)

 SiPM     +---------+  csa_out  +------------+  x  +-----+  fvf_out  +----------+  sh_out  +----------+
 320 pF --| preamp  |---------->| integrator |---->| fvf |---------->| bandpass |--------->| peak_det |--> OUT (2 pF)
 50 ohm   | Cf, Rf  |           | R1, C1 bank|     +-----+           | R2+C2 in |          | hold,    |
   IN --> +---------+           +------------+                     | R3||C3 fb|          | reset    |
             GAIN                    TAU[2:0]                      +----------+          +----------+
                                                                      TAU[2:0]            HOLD  RESET
```

A positive charge into IN pulls csa_out down by Q/Cf. The inverting band-pass
stage turns the pulse positive at sh_out, and the peak detector holds its
peak on OUT.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 10 uA bias current, sourced into the pin |
| IN | input | SiPM anode, DC-coupled, held at vref_csa (about 1.1 V) |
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
| Peaking time, 25 ns setting | 72.1 ns (ss_hot) | at most 80 | peaking |
| Peaking time, 50 ns setting | 85.2 (ff_cold) to 130.8 ns (ss_hot) | 60 to 140 | peaking |
| Peaking time, 75 ns setting | 116.2 (ff_cold) to 183.7 ns (ss_hot) | 90 to 210 | peaking |
| Peaking time, 100 ns setting | 146.2 (ff_cold) to 235.7 ns (ss_hot) | 120 to 280 | peaking |
| Peaking time, 125 ns setting | 176.3 (ff_cold) to 288.7 ns (ss_hot) | 150 to 350 | peaking |
| Peaking time, 150 ns setting | 204.1 (ff_cold) to 338.4 ns (ss_hot) | 180 to 420 | peaking |
| Peaking time, 175 ns setting | 231.0 (ff_cold) to 387.5 ns (ss_hot) | 210 to 490 | peaking |
| Peaking times 50 to 175 ns from their line | 1.97% (ff_hot) | at most 6% | peaking |
| Peaking-time walk, 1 to 50 pe | 0.32% (ff_cold) | at most 3% | walk |
| Held-peak INL, 1 to 50 pe | 0.118% FS (ff_hot) | at most 1% | linearity |
| Held-peak INL over mismatch, 6 seeds | 0.064% FS (tt) | at most 1% | linearity |
| Input-referred noise, 50 ns setting (.noise estimate) | 0.066 pe rms (ss_hot), 0.058 (tt) | at most 0.1 (stretch 0.07) | noise |
| Droop of a 50-pe value after 2 us | 0.12% (ff_hot) | at most 1% | droop |
| Idle power | 4.87 mW (tt) | at most 5.4 (stretch 3.6) | power |
| Held gain, 10 pe, 50 ns setting | 7.87 mV/pe (tt), 7.30 (ss_hot) | 6 to 15 at tt, 5 to 18 | function |
| Phase margin, preamplifier with the SiPM | 113.2 deg (ss_hot) | at least 45 | stability |
| Phase margin, fvf | 60.1 deg (ff_cold) | at least 45 | stability |
| Phase margin, band-pass stage at 25 / 175 ns | 74.5 / 57.8 deg (ff_cold) | at least 45 | stability |
| Phase margin, peak detector at 0.5 and 25 uA | 57.3 deg (ff_cold) | at least 45 | stability |
| A 1-pe event after 100 us of waiting, against one after 200 ns | 0.19 mV (ff_hot) | at most 4 mV | late |
| Peaking times 50 to 175 ns from their line, 6 mismatch seeds | 1.88% (ff_cold) | at most 6% | peaking |
| Held gain over 6 mismatch seeds | 7.79 to 7.97 mV/pe (tt) | 6 to 15 | function |
| Pedestal at OUT against vcm_sh, 6 mismatch seeds | mean 2.0 mV, sigma 2.0 mV (tt) | mean within 20 mV, sigma at most 10 mV | function |
| Held amplitude of a 25-pe event, model against transistors | 1.12% (ff_hot), 0.43% (tt) | at most 2% | model |

The peaking windows keep 9.8% of margin on tp_25 (ss_hot), 6.6% on the upper
end of tp_50 (ss_hot) and 10.0% on tp_175 (ff_cold). The model row is judged
on the behavioural model against the transistors, and only the stretch power
stays open (see the pending list below). The pedestal is not trimmed.

The band-pass stage alone is signed off by `signoff run
signoff/bandpass.toml`: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match, and the lowest phase margin of its loop
over codes 1 to 7 on the extracted layout, 57.4 deg at ff_cold (limit 45). Its
drawn area is 34,879 um2 (198.4 by 175.8 um), with 1,900 fF of extracted
wiring capacitance. The whole channel is not drawn. Its devices and MIM
capacitors add up to 88,000 um2 (72,200 um2 of MIM), and with the MIM at the
drawn array pitch (2.2 times its area) and the other devices at four times
theirs, the channel is estimated at 0.22 mm2 (`make area`, from the
schematics). The drawn band-pass stage takes five times its device area, so
an uncompacted channel would come nearer 0.44 mm2.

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
one corner through signoff, and `make block DECK=sim/blocks/fvf_loop.sp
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
(`doc/servo_runs.rst`).

The behavioural model (`doc/model.rst`) has its own commands:

```
make model              # builds the model in Icarus Verilog and Verilator (build/model)
make model-test         # the model's tests with known answers, in both simulators
make sweep-linearity    # 1 to 50 pe in 0.5 pe steps, every setting and corner, beside the transistors' INL (doc/results)
make sweep-pileup       # 10-pe events at random times, 10 kHz to 4 MHz, tt (doc/results)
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
prints it after the sign-off.

## Where things are

| Path | Contents |
|---|---|
| design/ | one xschem schematic per block, a reason beside each device size, and the band-pass layout script (bandpass.tcl) |
| scripts/channel.tcl | writes the channel netlist from the block netlists and joins the loop-break ports |
| scripts/run_deck.tcl, scripts/corner.tcl | plain ngspice runs at one corner with signoff's init lines |
| scripts/crossings.tcl, scripts/area.tcl, scripts/layout_png.py | the corner crossings, the area estimate, the layout picture |
| scripts/dc_current.tcl, scripts/startup.tcl, scripts/servo_rate.tcl, scripts/dark_train.tcl | the transistor runs of the limits of use and of the baseline servo, with scripts/jobs.tcl (runs at once) and scripts/pulse_train.tcl (Poisson pulse trains) |
| sim/*.sp | channel testbenches, one per bench of the signoff configuration |
| sim/measure.tcl, sim/figures.tcl | bench measurements (peaking time, line fits, INL, loop gain, lowest margin, noise, device area) |
| sim/blocks/ | block testbenches, and sim/blocks/crossings.toml, the configuration that the crossings run through |
| sim/review/ | design-review runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | the real-number SystemVerilog model and its testbench, its runner (runner.tcl), its parameter bench (bench.tcl) and the parameter decks (decks/) |
| scripts/sweeps.tcl, scripts/results_tables.tcl | the long sweeps on the model and their tables |
| scripts/plots.tcl, scripts/datasheet_table.tcl | the datasheet plots and its table of characteristics |
| tests/ | tests of the measurements and of the model (inputs in tests/cases), and the planted faults |
| doc/ | the datasheet, block guides, the model guide, the limits of use, the servo runs, the design review and the notes on design failures |
| doc/results/, doc/plots/ | sweep results and plots, written by the scripts above |
