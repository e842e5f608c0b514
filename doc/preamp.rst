Charge preamplifier
===================

The preamplifier (``preamp``) integrates the SiPM charge on a 30 pF MIM
feedback capacitor and turns it into a negative step at ``out`` of about
5 mV per photoelectron. It is a folded-cascode OTA with an NMOS input pair
in nfet_01v8 and pfet_01v8 only, DC-coupled to the SiPM through ``fb``. The
schematic is ``design/preamp.sch``.

Circuit
-------

The input pair M1 and M2 (3,000 um each at L = 0.35 um) runs at 0.81 mA per
side from the tail M11, which gives 18.4 mS at tt and 16.2 mS at ss_hot. The
pair sits close to weak inversion, so its gm per unit current is near the
limit of the device. Its gate area is about that of a 2,000 um pair at L =
0.5 um, so its offset and 1/f noise are not worse. M1 takes ``inm`` and M2
takes a filtered copy of ``vref``. The pair folds into the PMOS sources M3
and M4, which carry 1.02 mA each at a VDSAT of 0.12 V or less, so each
folded branch keeps 0.15 to 0.25 mA. The PMOS cascodes M5 and M6 and the
wide-swing NMOS mirror M7 to M10 complete the stage. M9 and M10 are 200 um
wide, so that they stay saturated at ff_hot, where the folded branches carry
the most current. ``out`` sits on the M1 side, so a rise at ``inm`` pulls
``out`` down. The output node is the only high-impedance node and sets the
dominant pole, with the SiPM and the integrator attached.

The closed-loop rise of the preamplifier (about Cd/gm) is the largest lag
in the channel's peaking time at code 1. The input-pair gm is therefore set
as high as the 2.1 mA supply budget at tt allows.

Every current and cascode bias comes from the 10 uA at ``ib``:

- M12 is the ``ib`` diode. The tail is 160 times its size, and its gate
  ``vbn`` is filtered by one Ru (R30) and a 20 pF MIM (C4).
- M14 is a 1/101 replica of M3, cascoded by M24 so that it sees the VDS of
  M3. Without that cascode the mirror error starved the folded branches at
  ss_cold (see the note on the PMOS source mirror).
- M26 and one Ru (R1) set ``vcp`` so that M3 and M4 sit at a VDS of about
  0.22 V.
- M15, R2 and the replica M16 set ``vcn`` for the NMOS cascodes in the same
  way.

The tail gate filter is needed because the tail noise does not cancel
fully. M2's gate sits on the high-impedance ``vrf`` node, so M2's Cgs lets
the tail node move it, while M1's gate sits on 320 pF. Part of the tail's
common-mode noise therefore reaches ``out``. Without R30 and C4, M12 was
the largest single noise contributor at ``out`` (see the note on tail
noise). The filter also keeps the noise of the bias block's ``ib`` current
out of the tail.

The feedback network joins ``out`` and ``fb``. Cf is 24 cells of
cap_mim_m3_1 (30 pF) with its bottom plate on ``out``. Its top plate reaches
``fb`` through Rz1, a res_high_po of 5.73 by 9 um (0.58 kOhm at tt).
Rf is 7 Ru in series (150 kOhm) from ``out`` to ``fb``, so Rf Cf is 4.5 us.

Rz puts a zero at about Cf (Rz - 1/gm), 16 ns at tt, into the step at
``out``. It cancels part of the input pole Cd (Rs + 1/gm), which is the
largest lag at code 1. Rz and Cf follow the unit RC of the shaper over
corners, so the zero is longest at ss_hot (21 ns), where the lag is worst,
and shortest at ff_cold (12 ns), where the code-7 peaking time is shortest.
The zero stays below the input pole at every corner, so the step at ``out``
does not overshoot Q/Cf. A matched Rz2 sits between the GAIN switch and the
second 30 pF, so GAIN = 1 keeps nearly the same zero (tp_25 73.1 ns and
tp_50 130.3 ns at ss_hot with GAIN = 1, plain run of ``sim/peaking.sp``).
Rz adds about 0.002 pe rms of noise at code 2.

Rf and Cf are the same res_high_po and MIM as the shaper's units, so Rf Cf
stays about 31 times the longest shaping time constant (7 Cu Ru at code 7,
144 ns at tt) at every corner. In this block Ru is a res_high_po segment of
0.69 by 44.3 um (21.4 kOhm at tt), 2% longer than the unit resistor of the
shaper.

The OTA input ``inm`` is a separate port.
The channel netlist joins ``fb`` and ``inm``, and the loop bench breaks the
loop there.

The two 1.5 pF estimated wire loads on ``out`` are the bottom-plate
estimates of Cf and C2 (5% of 29.6 pF each). They stay in the schematic.
Moving Cf's bottom plate to ``fb`` would take 1.5 pF off ``out``, but it
shortened tp_25 at ss_hot by only 0.5 ns in a channel run and would couple
the substrate into the input.

``vref`` passes through 20 Ru (428 kOhm) and a 40 pF MIM (17 us) before it
reaches M2. Because vref reaches ``out`` with the noise gain of about 12,
the filter must keep its own noise small beside the input pair. At tt it
adds 1.7% of the pair's noise power at 2.5 MHz and 7.0% at 1 MHz. The
filter starts from the operating point in every bench, so its settling is
never seen. On a real power-up you must allow about 100 us for it.

GAIN switch
-----------

With ``gain`` low, the range is 50 pe and no switch is in the signal path.
With ``gain`` high, a second 30 pF (C2) is connected from ``out`` to ``fb``
through the lvt transmission gate M17 and M18, and the step per pe halves.
The switch sits on the ``fb`` side. Its Ron is 25 to 62 Ohm over the
corners (highest at ss_hot), so Ron times 30 pF is 1.9 ns or less. While
the switch is open, the weak lvt keeper M19 ties the free plate ``cg`` to
``out``, so C2 holds no charge and ``cg`` follows ``out`` inside the rails.
The keeper is off when ``gain`` is high. Two inverters (M20 to M23) drive
the switch gates from the pin.

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
fb      inout      IN, the SiPM anode. Cf, Rf and the GAIN switch join here
inm     input      gate of M1. Joined to ``fb`` in the channel
out     output     ``csa_out``. Charge Q into ``fb`` moves it by -Q/Cf
vref    input      ``vref_csa`` from the bias block, filtered inside
gain    input      0 selects 50 pe (Cf = 30 pF), 1 selects 100 pe (60 pF)
ib      input      10 uA sourced into the block
vdd     supply     1.62 to 1.98 V
vss     supply     ground
======  =========  ==========================================================

The netlist port order is ``fb inm out vref gain ib vdd vss``.

Running the benches
-------------------

Netlist the schematic from the repository root:

.. code-block:: sh

   mkdir -p $HOME/.xschem
   xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
     --tcl 'set top_is_subckt 1; set undo_type memory' \
     -o build/netlist design/preamp.sch

Then run a bench at a corner, for example:

.. code-block:: sh

   tclsh scripts/run_deck.tcl sim/blocks/preamp_loop.sp ss_cold /tmp/run_preamp/loop

Every bench feeds ``ib`` with 10 uA and ``gain`` through 1 kOhm. It drives
``vref`` through 20 kOhm from 1.15 V at ss_cold, 0.85 V at ff_hot and ff_cold, and 1.0 V
at tt and ss_hot. It loads ``out`` with the integrator at code 7 (one Ru
into 49 Cu) and hangs the SiPM model (320 pF behind 50 Ohm) on ``fb``.

======================  ======================================================
Bench                   What it runs
======================  ======================================================
preamp_op.sp            idle transient of 2 us. Input-pair gm, supply current
                        at ``vdd``, tail and M3 currents, ``out`` level, VDSAT
                        and VDS of M3 and the smallest VDS - VDSAT of the OTA
                        devices
preamp_loop.sp          loop gain at the (``inm``, ``fb``) break by voltage
                        and current injection, with ``gain`` low and high
preamp_step.sp          1 pe and 50 pe events with ``gain`` low, then events
                        sized to take ``out`` past vref - 0.33 V and past
                        vref + 50 mV, with the saturation margins over time
preamp_gain.sp          Ron of the GAIN switch at the ``fb`` level, 1 pe and
                        100 pe with ``gain`` high, and 1 pe with ``gain`` low
preamp_noise.sp         .noise at ``out``, split into the input pair, the PMOS
                        sources, the NMOS mirror, the tail with its bias and
                        filter (M11, M12, R30) and the vref filter
======================  ======================================================

The step per pe is read 300 ns after the event. By then Rf has taken back
about 7% of the charge, so the step is below Q/Cf. Both amplitudes lose the
same fraction, so the linearity error is unaffected. The transient step is
held at 0.05 ns for the whole run, because a coarser step reports 0.2% of
false nonlinearity.

Results
-------

Every figure below comes from the schematic, netlisted as above, with the
estimated wire loads in place, each bench run once per corner with
``scripts/run_deck.tcl`` and signoff's init lines.

Operating point (``preamp_op.sp``):

=========================  ======  =======  ======  ======  =======
Figure                     tt      ss_cold  ss_hot  ff_hot  ff_cold
=========================  ======  =======  ======  ======  =======
gm_ms (M1)                 18.42   22.14    16.15   15.46   20.76
idd_ma (``vdd`` pin)       2.080   2.020    2.070   2.120   2.087
itail_ma (M11)             1.607   1.658    1.621   1.559   1.546
itop_ma (M3)               1.024   0.995    1.019   1.044   1.027
vout_v                     1.000   1.150    1.000   0.850   0.850
vdsat_top_v (M3)           0.109   0.095    0.121   0.120   0.095
vds_top_v (M3)             0.218   0.224    0.248   0.203   0.182
sat_margin_mv              109     129      127     82      87
=========================  ======  =======  ======  ======  =======

The supply current includes the 40 uA of the local bias branches and
excludes the 10 uA at ``ib``. The limit is 2.1 mA at tt.

Loop gain (``preamp_loop.sp``):

==========================  ======  =======  ======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================  ======  =======  ======  ======  =======
pm_csa_deg                  121.0   124.7    116.3   117.0   126.6
f_cross_mhz                 8.27    11.68    6.90    6.12    10.10
t_low_db (1 kHz)            70.5    69.5     68.1    68.7    71.5
t_above_db                  -2.8    -2.0     -3.3    -3.4    -2.2
pm_csa_gain1_deg            125.0   130.5    119.8   119.6   131.3
f_cross_gain1_mhz           9.34    13.88    7.61    6.83    11.90
==========================  ======  =======  ======  ======  =======

``t_above_db`` is the largest loop gain above twice the crossing. Above
about 20 MHz the 50 Ohm isolates the 320 pF, and the loop gain flattens at
roughly gm times 50 Ohm instead of falling. It must stay below 0 dB at
every corner, so that there is a single crossing. It comes closest at
ss_cold, where gm is highest, and any further rise in gm must be checked
there first. At tt the phase passes -180 deg near 570 MHz, where the loop
gain is about -23 dB.

Charge step and output range (``preamp_step.sp``, ``gain`` low):

==========================  ======  =======  ======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================  ======  =======  ======  ======  =======
step_1pe_mv                 4.967   4.464    4.469   5.541   5.525
step_50pe_mv                4.968   4.467    4.471   5.541   5.525
lin_err_pct                 0.020   0.058    0.047   0.006   0.006
out_low_50_v                0.748   0.923    0.775   0.570   0.567
in_step_50_mv               14.4    13.9     15.6    15.0    13.0
sat_50_mv                   91      110      107     66      73
swing_low_v                 -0.347  -0.349   -0.347  -0.348  -0.350
sat_low_mv                  76      71       72      63      70
swing_high_v                0.060   0.059    0.059   0.056   0.056
sat_high_mv                 102     95       119     78      83
==========================  ======  =======  ======  ======  =======

The ``sat`` rows give the smallest VDS - VDSAT over time of M1 to M11 during
each event. Every OTA device stays in saturation while ``out`` swings from
vref - 0.34 V to vref + 55 mV at each corner run. At ff_hot the smallest
margin is that of M4 at the low end.

GAIN switch (``preamp_gain.sp``):

==========================  ======  =======  ======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================  ======  =======  ======  ======  =======
ron_ohm                     43.1    42.0     62.4    32.3    25.0
step_mv_pe (``gain`` high)  2.571   2.299    2.300   2.887   2.885
step_100pe_mv_pe            2.571   2.300    2.301   2.887   2.885
lin_err_100_pct             0.010   0.060    0.025   0.005   0.004
swing_100_v                 -0.258  -0.231   -0.231  -0.290  -0.291
gain_ratio                  0.518   0.515    0.515   0.521   0.522
==========================  ======  =======  ======  ======  =======

The ratio is slightly above one half because Rf takes back less of the
charge in 300 ns when the feedback capacitance is 60 pF.

Noise at ``out`` in nV per root Hz at 2.5 MHz (``preamp_noise.sp``):

============================  ======  ======
Figure                        tt      ss_hot
============================  ======  ======
pair_2m5_nv                   22.0    22.4
sources_2m5_nv (M3, M4)       12.0    12.6
mirror_2m5_nv (M9, M10)       12.7    12.8
tail_2m5_nv (M11, M12, R30)   3.0     2.5
filter_2m5_nv                 2.9     2.4
total_2m5_nv                  33.8    33.4
============================  ======  ======

The PMOS sources and the NMOS mirror together add about 60% to the noise
power of the input pair.

Channel figures
---------------

The channel rows that this block sets (peaking times, held gain, pm_csa,
noise, walk and linearity) are given once, in the results table of the
README, from the signoff run at the five corners.

What was not run
----------------

- The step bench was not run with the GAIN switch closed. The gain bench
  covers 100 pe with ``gain`` high at all five corners.
- The block's own benches were not run with mismatch. The channel's
  mismatch rows are listed in the README.
- The vref filter's power-up settling and a GAIN change while events arrive
  were not simulated. The tail gate filter (about 0.4 us) settles well
  within the vref filter's 100 us.
- The channel noise bench runs only at tt and ss_hot, as the specification
  names.
