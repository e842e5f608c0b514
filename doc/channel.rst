Channel
=======

The channel netlist is written by ``scripts/channel.tcl`` from the xschem
netlists of the eight blocks. It connects the block ports by name and writes two
subcircuits: ``noonshaper``, with every loop closed, and ``noonshaper_loops``,
with every loop open at its own pair of ports, which the stability bench uses.

Loops
-----

============ =============== ============= =============================
Block        Amplifier side  Return side   Closed in ``noonshaper`` as
============ =============== ============= =============================
preamp       inm             fb            IN
fvf          gate            drain         fvf_drain
bandpass     vn              vsum          vsum
peak_det     fbn             out           OUT
servo        gate            hold          servo_gate
preamp       dbg             dbd           recycle
blh          gate (bandpass  hold          vcm_bp
             vcm)
============ =============== ============= =============================

The stability bench inserts a voltage and a current probe at every pair, with
the amplifier side first, and drives one pair at a time. ``sim/figures.tcl``
forms the loop gain from the two return ratios (double injection) and reads
the phase margin at unity loop gain. The servo's own bench (``sim/servo.sp``)
breaks its pair. In the stability bench the servo stays closed at DC through a
bench-only 1 GH inductor with its gate held for AC, because its path from
csa_out to IN crosses the preamplifier's break. The baseline holder is held
the same way in the stability bench and the model's AC deck, and its own
bench (``sim/blh.sp``) breaks it between its ``hold`` port and the band-pass
stage's ``vcm`` pin.

Budgets
-------

Currents at tt from the block testbenches (``sim/blocks``), all on the
schematic. The channel draws 3.52 mW at tt in the power bench of the signoff
run, the IBIAS current included.

============ ================ ==============================================
Block        Current at tt    Main use
============ ================ ==============================================
preamp       1.30 mA          tail 0.92 mA, recycled copies 0.43 mA per side
servo        2 uA             first stage 1 uA, sink 0.33 uA (and its 10 uA)
bandpass     0.38 mA          0.24 mA input pair, 0.15 mA output stage
fvf          0.14 mA          120 uA follower current
peak_det     0.10 mA          detector OTA and the 2 nA sink
blh          5 uA             first stage 1 uA, second 0.5 uA, push 50 nA
bias         0.09 mA          seven 10 uA outputs, 2 uA to the holder, the input mirror
============ ================ ==============================================

Shaping time
------------

The unit resistor Ru is res_high_po, W = 0.69 um and L = 43.4 um, about
21.0 kOhm at tt. The unit capacitor Cu is cap_mim_m3_1, 8.2 um square,
about 0.14 pF at tt. The unit RC (7 Cu with one Ru) is therefore 20.6 ns at
tt (``sim/blocks/integrator_rc.sp``). It spreads from 0.73 of that at ff_cold
to 1.32 at ss_hot.

The peaking time at code 1 is mostly lag. The charge reaches the
preamplifier through 50 Ohm and 320 pF, and the closed preamplifier adds
about Cd/gm, so the input pole Cd (Rs + 1/gm) is 30 to 36 ns. The band-pass
stage and the off bits of the C1 bank add a few ns more. Without help, no
unit RC keeps both tp_25 at ss_hot under 80 ns and tp_175 at ff_cold over
210 ns (see the note on the peaking windows at both ends).

The preamplifier therefore has a zero, Rz in series with Cf, which cancels
part of the input pole. Rz is res_high_po and Cf is MIM, so the zero follows
the unit RC over corners. It is longest at ss_hot, where the lag is worst,
and shortest at ff_cold, where it would otherwise shorten tp_175. With the
zero in place, the unit RC was raised by 18% over the first cut, which
leaves at least 6% of margin on tp_25, tp_50 and tp_175 at every corner.

Departures from the architecture plan
-------------------------------------

The plan is "noonshaper architecture" (sections Blocks, Shaping time and
Power, noise and area). The channel differs from it in these points:

- vref_csa comes from a strongly inverted nfet_01v8 diode at 10 uA, not from a
  replica of the fvf window. It stays between 1.06 and 1.18 V, inside the
  window at every corner (see the bias guide).
- The bias block sources only currents. Every block makes its own cascode
  biases from its 10 uA, so that no bias voltage crosses between blocks.
- The C1 bank is switched to vdd by PMOS switches instead of to vss. An off
  plate then idles at vdd with no keeper (see the integrator guide).
- The preamplifier is a recycling folded cascode: its input pair is split in
  four quarters, and its PMOS folding devices copy twice the current of the
  opposite side's quarters, so they carry signal. It reaches a
  transconductance of 14.8 mS at tt from a 0.92 mA tail. IN rests at
  vref_in, 45 to 60 mV under vref_csa, instead of at vref_csa. A baseline
  servo, which the plan does not have, sinks the standing current that Rf
  then carries (0.28 to 0.38 uA) and any dark current, and places the top of
  csa_out at vref_csa. Total power is 3.50 mW at tt against the 4.5 mW of the
  plan, the 5.4 mW limit and the 3.6 mW stretch row.
- The bias lines of the preamplifier are filtered (2 Ru and 10 pF on each
  cascode gate, 1 Ru and 20 pF on the tail, 20 Ru and 40 pF on the
  reference), because the reference's noise adds to IN's one for one.
- In the band-pass stage the C2 bank is on the fvf side of R2 and its
  switches are between the bank and R2, at the DC level of vsum. The OTA
  draws 0.38 mA with most of its first-stage current in the input pair,
  for noise.
- The bias lines of the bias block and the fvf are filtered (triode nfet
  with a MIM), because the mirror noise otherwise reached sh_out.
- The estimated bottom-plate wire load of the C1 bank is 2% of each MIM,
  from the kit's metal3-to-substrate figures (12.4 aF/um2 and 41 aF/um). The
  other blocks keep a 5% estimate, which matters less there. The band-pass
  stage is drawn, so its schematic has no estimated loads and every channel
  row simulates its extracted netlist.
- The preamplifier has a zero (Rz in series with Cf), and the unit RC is
  20.6 ns at tt instead of 18 ns (Cu of 8.2 um square instead of 0.12 pF). Both keep
  the peaking windows at the five corners (see Shaping time).
- The fvf follower sits in an isolated p-well in a deep n-well, and its
  schematic carries an estimate of that junction on fvf_out (see the fvf
  guide).

Noise
-----

The noise bench integrates the .noise output spectrum at sh_out from 1 kHz to
1 GHz and refers it to the 1-pe peak at sh_out from a transient. The figures
are in the README's results table. In the first cut, a per-device breakdown
at tt gave 458 uV of the 516 uV at sh_out from the band-pass stage, 238 uV of
it from R2. The larger Cu lowered that part, because the noise of R2 over the
shaper's band falls as 1/sqrt(Cu). ngspice devices are silent in transient,
so this is an estimate from .noise.

Mismatch
--------

Three rows run six fixed-seed mismatch samples each: inl_mismatch (tt and
ss_cold), tp_line_mismatch (ff_cold), function_mismatch (tt), and the
pedestal offset at OUT against vcm_sh (tt), reported as its mean and sigma.
Note how the kit's models draw mismatch in the schematic:

- A device placed with m copies draws one mismatch for all of them, with the
  spread of one copy. The preamplifier's input quarters (m = 7), its PMOS
  copies and diodes (m = 6 and 3) and cascodes (m = 3) therefore spread about
  sqrt(m) wider than real devices of that total size. The preamplifier's
  offset moves IN against vref_in and, through Rf, the servo's standing sink,
  but not csa_out, whose level the servo sets. The servo's first stage
  (single devices) sets that offset. The offset figures (pedestal,
  inl_mismatch) are conservative.
- A MIM placed with MF = k draws the spread of one unit, because the symbol
  never passes the multiplier to the model. Each bank bit of the C1 bank and
  the preamplifier's Cf spread about sqrt(k) too wide, so tp_line_mismatch
  and function_mismatch are conservative for those banks. The drawn band-pass
  stage is simulated from its extracted netlist, where each of the 56 C2 and
  C3 units is its own device with its own draw, so its banks spread as drawn.
- Every resistor unit (R1, R2, R3, Rf) is its own instance and draws its own
  mismatch, as drawn.
- The band-pass OTA devices are drawn with fingers (nf), not copies, so their
  draws follow their full size.
