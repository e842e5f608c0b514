# noonshaper

noonshaper is one SiPM readout channel for a PET detector chip, in SKY130 at
1.8 V. A charge preamplifier integrates the SiPM charge, a CR-RC2 shaper with
seven shaping times from 25 to 175 ns forms a unipolar pulse, and a peak
detector holds its height for an ADC. All three shaper time constants use one
res_high_po unit resistor and binary-weighted MIM banks on one 3-bit code, so
the settings track over process and temperature. Every block is drawn at
transistor level as an xschem schematic. The channel has no logic.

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

Every figure below comes from the schematic (transistors with junction areas
and estimated wire loads, no layout), from one run of
`signoff run signoff/noonshaper.toml` as `make test` runs it, at the corners
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot
(1.98 V, 85 C). The worst value over the corners that a row names is given.

| Figure | Worst (corner) | Limit | Bench |
|---|---|---|---|
| Peaking time, 25 ns setting | 78.3 ns (ss_hot) | at most 80 | peaking |
| Peaking time, 50 ns setting | 87.2 to 127.6 ns | 60 to 140 | peaking |
| Peaking time, 175 ns setting | 218.4 to 339.3 ns | 210 to 490 | peaking |
| Peaking times 50 to 175 ns from their line | 2.23% (ff_hot) | at most 6% | peaking |
| Peaking-time walk, 1 to 50 pe | 0.20% (ff_hot) | at most 3% | walk |
| Held-peak INL, 1 to 50 pe | 0.112% FS (ff_hot) | at most 1% | linearity |
| Held-peak INL over mismatch, 6 seeds | 0.057% FS (tt) | at most 1% | linearity |
| Input-referred noise, 50 ns setting (.noise estimate) | 0.076 pe rms (ss_hot), 0.068 (tt) | at most 0.1 (stretch 0.07) | noise |
| Droop of a 50-pe value after 2 us | 0.12% (ff_hot) | at most 1% | droop |
| Idle power | 4.87 mW (tt) | at most 5.4 (stretch 3.6) | power |
| Held gain, 10 pe, 50 ns setting | 7.36 mV/pe (tt), 6.81 (ss_hot) | 6 to 15 at tt, 5 to 18 | function |
| Phase margin, preamplifier with the SiPM | 121.1 deg (ff_hot) | at least 45 | stability |
| Phase margin, fvf | 54.4 deg (ff_hot) | at least 45 | stability |
| Phase margin, band-pass stage at 25 / 175 ns | 87.1 / 70.6 deg | at least 45 | stability |
| Phase margin, peak detector at 0.5 and 25 uA | 59.9 deg (ff_hot) | at least 45 | stability |
| A 1-pe event after 100 us of waiting, against one after 200 ns | 0.14 mV (ff_hot) | at most 4 mV | late |

The model row (held amplitude of the behavioural model against the
transistors) is open, and so are the stretch goals. See the pending list
below. The baseline at OUT (the pedestal) is about 5 mV above vcm_sh and is
not trimmed.

## Set-up

You need GNU make, Tcl 8.6 with tcllib, ngspice 45, xschem, the SKY130 kit
under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF
OPEN` means that everything that fails stands in the pending list.

Two commands do all the work:

```
make          # netlists the blocks, writes the channel and simulates it at tt, 50 ns setting, 1, 10 and 50 pe
make test     # measurement tests, then signoff run on every configuration in signoff/, then the pending list
```

`.ci/run` installs what it uses and calls `make test`.

While you design, `make sim BENCH=peaking CORNER=ss_hot` runs one bench at
one corner through signoff, and `make block DECK=sim/blocks/fvf_loop.sp
CORNER=ss_cold` runs one plain deck. `make review` runs the design-review
checks outside CI and keeps their output in `build/review.log`.

## Pending list

`signoff/pending` lists every row of the specification that is not met yet
and every part that is not built yet, each with its reason. `make test`
prints it after the sign-off.

## Where things are

| Path | Contents |
|---|---|
| design/ | one xschem schematic per block, a reason beside each device size |
| scripts/channel.tcl | writes the channel netlist from the block netlists and joins the loop-break ports |
| sim/*.sp | channel testbenches, one per bench of the signoff configuration |
| sim/measure.tcl, sim/figures.tcl | bench measurements (peaking time, line fits, INL, loop gain, noise) |
| sim/blocks/ | block testbenches |
| sim/review/ | design-review runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, and the planted faults |
| doc/ | block guides, the design review and the notes on design failures |
