Channel
=======

The channel netlist is written by ``scripts/channel.tcl`` from the xschem
netlists of the six blocks. It connects the block ports by name and writes two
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
============ =============== ============= =============================

The stability bench inserts a voltage and a current probe at every pair, with
the amplifier side first, and drives one pair at a time. ``sim/figures.tcl``
forms the loop gain from the two return ratios (double injection) and reads
the phase margin at unity loop gain.

Budgets
-------

Currents at tt from the block testbenches (``sim/blocks``), all on the
schematic. The channel draws 4.87 mW at tt in the power bench of the signoff
run, the IBIAS current included.

============ ================ ==============================================
Block        Current at tt    Main use
============ ================ ==============================================
preamp       2.07 mA          input pair 1.62 mA, folded branches
bandpass     0.38 mA          0.24 mA input pair, 0.15 mA output stage
fvf          0.14 mA          120 uA follower current
peak_det     0.10 mA          detector OTA and the 2 nA sink
bias         0.08 mA          six 10 uA outputs and the input mirror
============ ================ ==============================================

Shaping time
------------

The unit resistor Ru is res_high_po, W = 0.69 um and L = 43.4 um, about
21.0 kOhm at tt. The unit capacitor Cu is cap_mim_m3_1, 7.55 um square,
0.119 pF at tt. The unit RC (7 Cu with one Ru) is therefore 17.4 ns at tt.

The peaking time at code 1 is mostly lag. The charge reaches the
preamplifier through 50 Ohm and 320 pF (16 ns), the closed preamplifier
adds about Cd/gm, the band-pass stage adds 3 to 4 ns, and the off bits of the
C1 bank add a constant 0.19 pF to x. The unit RC moves tp_25 at ss_hot by only
0.15 ns per percent, but tp_175 at ff_hot by 1.45 ns per percent. The unit RC
was set 2% below the first cut, which leaves tp_25 at 78.3 ns (ss_hot, limit
80) and tp_175 at 218.4 ns (ff_hot, limit 210). Raising the preamplifier
current from 1.6 to 2.07 mA cut tp_25 at ss_hot by 3.7 ns.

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
- The preamplifier draws 2.07 mA instead of 1.6 mA, with an input gm of
  18.7 mS at tt, because its closed-loop rise was the largest lag at code 1.
  Total power is 4.87 mW at tt against the 4.5 mW of the plan and the 5.4 mW
  limit.
- In the band-pass stage the C2 bank is on the fvf side of R2 and its
  switches are between the bank and R2, at the DC level of vsum. The OTA
  draws 0.38 mA with most of its first-stage current in the input pair,
  for noise.
- The bias lines of the bias block, the fvf and the preamplifier tail are
  filtered (triode nfet or Ru with a MIM), because the mirror noise otherwise
  reached sh_out.
- The estimated bottom-plate wire load of the C1 bank is 2% of each MIM,
  from the kit's metal3-to-substrate figures (12.4 aF/um2 and 41 aF/um). The
  other blocks keep a 5% estimate, which matters less there.

Noise
-----

The noise bench integrates the .noise output spectrum at sh_out from 1 kHz to
1 GHz and refers it to the 1-pe peak at sh_out from a transient. It gives
0.068 pe rms at tt and 0.076 pe rms at ss_hot in the signoff run. Before the
preamplifier change, a per-device breakdown at tt gave 458 uV of the 516 uV at
sh_out from the band-pass stage, 238 uV of it from R2. ngspice devices are
silent in transient, so this is an estimate from .noise.
