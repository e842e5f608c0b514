Charge preamplifier
===================

The preamplifier (``preamp``) integrates the SiPM charge on a 30 pF MIM
feedback capacitor and turns it into a negative step at ``out`` of about
5 mV per photoelectron. Its input is one common-source NMOS in a telescopic
cascode, DC-coupled to the SiPM at IN. The block sets no DC level of its
own. The baseline servo (``servo``) sinks the DC current at IN that places
the top of ``out`` at vref_csa. The schematic is ``design/preamp.sch``.

Circuit
-------

M1 (nfet_01v8, 3,000 um at L = 0.35 um) takes IN on its gate and has its
source on ``vss``. The NMOS cascode M2 and the PMOS cascode M4 stack it under
the PMOS source M3, which carries 0.79 to 0.84 mA over the corners. The
whole branch current flows through M1, so all of it gives gm at IN (18.2 mS
at tt, 15.6 mS at ss_hot), and the input noise comes from one device instead
of a pair. ``out`` is the drain of the cascodes and the only high-impedance
node, so it sets the dominant pole with the SiPM and the integrator attached.

IN rests at VGS(M1), 0.53 to 0.66 V over the corners. Every current and
cascode bias comes from the 10 uA at ``ib``:

- M12 is the ``ib`` diode. M13 mirrors it into the replica M14, which is M3
  at 1/81. M24 cascodes the replica, so that it sees the VDS of M3.
- M25 draws 10 uA through the PMOS diode M26 and R1 (one Ru) to set ``vcp``,
  which leaves M3 a VDS of about 0.2 V.
- M15 sources 10 uA into R2 (one Ru) and the NMOS diode M16 to set ``vcn``,
  which leaves M1 its VDS under M2.
- Each bias gate is filtered. ``vbp`` reaches M3 as ``vbpf`` through 20 Ru
  and 40 pF (about 17 us). ``vcp`` and ``vcn`` reach the cascodes as
  ``vcpf`` and ``vcnf`` through 2 Ru and 10 pF each.

The capacitors of ``vbpf`` and ``vcpf`` go to ``vdd``, so M3 and M4 keep
their gate-source voltages when the supply moves, and the capacitor of
``vcnf`` goes to ``vss``, where M2 is referred. The 40 pF filter also keeps
the noise of M13 and M14 off M3.

The feedback network joins ``out`` and ``fb``. Cf is 24 cells of
cap_mim_m3_1 (30 pF) with its bottom plate on ``out``. Its top plate reaches
``fb`` through Rz1, a res_high_po of 5.73 by 12.5 um. Rf is 7 Ru in series
(150 kOhm at tt) from ``out`` to ``fb``, so Rf Cf is 4.5 us. In this block
Ru is a res_high_po segment of 0.69 by 44.3 um (21.4 kOhm at tt). Rz puts a
zero at about Cf (Rz - 1/gm) into the step at ``out``, which cancels part of
the input pole Cd (Rs + 1/gm). Rf and Cf are the same res_high_po and MIM as
the shaper's units, so they follow its unit RC over the corners.

The zero also gives the step a fast part. At tt, 33% of the 1-pe step
(1.6 mV) is already at ``out`` 5 ns after the charge arrives, and 24 to 43%
over the corners (``jump_5ns_pct`` in the step results). A trigger that
needs the arrival time earlier than the shaper's peak can take it from this
part of the step.

The gate of M1 is a separate port, ``inm``. The channel netlist joins
``fb`` and ``inm``, and the loop bench breaks the loop there.

The estimated wire loads stay in the schematic. They are 1.5 pF on ``out``
for the bottom plate of each 30 pF capacitor (5% of 29.6 pF), and 0.3 pF on
each of IN, the drain of M1 and the drain of M3.

What the preamplifier needs from the servo
------------------------------------------

With IN at VGS(M1), Rf carries (vref_csa - VGS(M1)) / Rf while the top of
``out`` sits at vref_csa, 2.8 to 4.3 uA over the corners, and any DC input
current (the SiPM's dark current) on top. The servo must sink that current
at IN. While ``out`` is below vref_csa, as it is during a charge event, only
the servo's slow leak acts, so an event is not pulled back within the
shaping time. At signal frequencies the servo's sink is a current source at
IN and adds only its current noise.

The top of ``out`` sits between 12.0 mV below and 2.2 mV above vref_csa
over the corners, which is the servo's own offset. The servo, its loop and
its operating point are described in the servo's guide (Baseline servo).

GAIN switch
-----------

With ``gain`` low, the range is 50 pe and no switch is in the signal path.
With ``gain`` high, a second 30 pF (C2) is connected from ``out`` to ``fb``
through the lvt transmission gate M17 and M18, and the step per pe halves.
The switch sits on the ``fb`` side, at the IN level, where the NMOS M18
carries 88% or more of its conductance. Its Ron is 24 to 73 Ohm over the
corners (highest at ss_cold and ss_hot), so Ron times 30 pF is 2.2 ns or
less. A matched Rz2 sits between the switch and C2, so GAIN = 1 keeps nearly
the same zero. While the switch is open, the weak lvt keeper M19 ties the
free plate ``cg`` to ``out``, so C2 holds no charge and ``cg`` follows
``out`` inside the rails. The keeper is off when ``gain`` is high. Two
inverters (M20 to M23) drive the switch gates from the pin.

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
fb      inout      IN, the SiPM anode. Cf, Rf, the GAIN switch and the
                   servo's sink join here
inm     input      gate of M1. Joined to ``fb`` in the channel
out     output     ``csa_out``. Charge Q into ``fb`` moves it by -Q/Cf
gain    input      0 selects 50 pe (Cf = 30 pF), 1 selects 100 pe (60 pF)
ib      input      10 uA sourced into the block
vdd     supply     1.62 to 1.98 V
vss     supply     ground
======  =========  ==========================================================

The netlist port order is ``fb inm out gain ib vdd vss``.

Running the benches
-------------------

Netlist the blocks from the repository root with ``make netlist``. Then run
a bench at a corner, for example:

.. code-block:: sh

   tclsh scripts/run_deck.tcl sim/blocks/preamp_loop.sp ss_cold /tmp/run_preamp/loop

Every bench places the servo beside the preamplifier as the channel does
(``sense`` on ``out``, ``ref`` on vref_csa, ``sink`` on IN, ``hold`` and
``gate`` joined) and feeds ``ib`` of each block with 10 uA from an ideal
source. vref_csa comes from the bias block, with its current outputs held at
0.7 V as in its own bench, so it takes the bias block's level at every
corner. ``gain`` is driven through 1 kOhm. ``out`` carries the integrator at
code 7 (one Ru into 49 Cu) and IN carries the SiPM model (320 pF behind
50 Ohm).

======================  ======================================================
Bench                   What it runs
======================  ======================================================
preamp_op.sp            idle transient of 2 us. gm of M1, supply currents of
                        the preamplifier and the servo, M3 and sink currents,
                        ``out``, IN and vref_csa levels, VDSAT and VDS of M3
                        and the smallest VDS - VDSAT of M1 to M4
preamp_loop.sp          loop gain at the (``inm``, ``fb``) break by voltage
                        and current injection, with ``gain`` low and high.
                        The servo's gate is held for AC by 1 F to ``vss`` and
                        joined to ``hold`` at DC through 1 GH, so the break
                        does not also cross the servo's path
preamp_step.sp          1 pe and 50 pe events with ``gain`` low, then events
                        sized to take ``out`` past vref_csa - 0.33 V and past
                        vref_csa + 50 mV, with the smallest VDS - VDSAT of M1
                        to M4 over each event. The share of the 1-pe step
                        made 5 ns after the charge
preamp_gain.sp          Ron of the GAIN switch at the IN level, 1 pe and
                        100 pe with ``gain`` high, and 1 pe with ``gain`` low
preamp_noise.sp         .noise at ``out``, split into M1, M3, the cascodes M2
                        and M4, the local bias and its filters, Rf and Rz,
                        the servo with vref_csa, and the SiPM's 50 Ohm
preamp_supply.sp        a 10 mV step on ``vdd`` with a 1 ns edge, read at IN
                        and ``out``, then the same step with the servo on a
                        quiet supply
======================  ======================================================

The step per pe is read 300 ns after the event. By then Rf has taken back
about 7% of the charge, so the step is below Q/Cf. Both amplitudes lose the
same fraction, so the linearity error is unaffected. The transient step is
held at 0.05 ns for the whole run, because a coarser step reports 0.2% of
false nonlinearity. ``out`` is read against vref_csa, because a measure
keeps about seven significant digits and would round the 1-pe step on the
absolute level of ``out``.

Results
-------

Every figure below comes from the schematic, netlisted with ``make
netlist``, with the estimated wire loads in place. Each bench was run once
per corner as a plain run of ``scripts/run_deck.tcl`` with signoff's init
lines. The noise bench was run at tt and ss_hot only.

Operating point (plain runs of ``preamp_op.sp``, schematic):

==============================  ======  =======  ======  ======  =======
Figure                          tt      ss_cold  ss_hot  ff_hot  ff_cold
==============================  ======  =======  ======  ======  =======
gm_ms (M1)                      18.22   20.83    15.64   16.10   21.74
idd_ma (preamplifier ``vdd``)   0.851   0.823    0.846   0.871   0.856
idd_servo_ua (servo ``vdd``)    3.95    3.12     3.71    4.87    4.22
itop_ma (M3)                    0.820   0.794    0.815   0.839   0.825
isink_ua (servo sink at IN)     3.51    2.77     3.49    4.30    3.41
vin_v (IN)                      0.588   0.659    0.559   0.527   0.628
vout_v                          1.113   1.110    1.164   1.104   1.058
vref_v (vref_csa)               1.117   1.110    1.176   1.113   1.056
vout_ref_mv                     -4.0    0.1      -12.0   -9.8    2.2
vdsat_top_v (M3)                0.109   0.095    0.121   0.120   0.095
vds_top_v (M3)                  0.173   0.169    0.194   0.171   0.149
sat_margin_mv                   64      73       72      50      54
==============================  ======  =======  ======  ======  =======

The supply currents exclude the 10 uA fed into each ``ib``. R1 of 0.7 Ru
leaves M3 a VDS of 0.15 to 0.19 V, so that M4 keeps room at the top of
``out`` at ss_hot, where vref_csa is highest and ``vdd`` lowest. The smallest
idle margin is then that of M3 at every corner.

Loop gain (plain runs of ``preamp_loop.sp``, schematic):

==========================  ======  =======  ======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================  ======  =======  ======  ======  =======
pm_csa_deg                  124.2   126.1    118.0   121.9   131.8
f_cross_mhz                 10.16   13.69    7.86    7.99    14.99
t_low_db (1 kHz)            67.2    68.2     64.4    65.5    67.8
t_above_db                  -2.4    -2.3     -3.2    -2.8    -1.8
pm_csa_gain1_deg            131.6   135.5    124.3   127.2   140.4
f_cross_gain1_mhz           12.47   18.81    9.12    9.41    22.33
t_above_gain1_db            -1.8    -1.5     -2.5    -2.4    -1.1
==========================  ======  =======  ======  ======  =======

``t_above_db`` is the largest loop gain above twice the crossing. Above
about 20 MHz the 50 Ohm isolates the 320 pF, and the loop gain flattens at
roughly gm times 50 Ohm instead of falling. It must stay below 0 dB at every
corner, so that there is a single crossing. It comes closest at ff_cold with
``gain`` high (-1.1 dB), where gm is highest, and any further rise in gm
must be checked there first.

Charge step and output range (plain runs of ``preamp_step.sp``, schematic,
``gain`` low):

=================  =======  =======  =======  =======  =======
Figure             tt       ss_cold  ss_hot   ff_hot   ff_cold
=================  =======  =======  =======  =======  =======
step_1pe_mv        4.934    4.442    4.440    5.494    5.479
step_50pe_mv       4.934    4.442    4.444    5.493    5.476
lin_err_pct        -0.019   0.000    0.101    -0.030   -0.046
jump_5ns_pct       32.9     43.4     33.4     24.5     31.6
base_ref_mv        -4.0     0.1      -12.0    -9.8     2.2
out_low_50_v       0.862    0.883    0.939    0.824    0.776
in_step_50_mv      13.0     12.5     14.3     13.4     11.5
sat_50_mv          64       73       72       50       54
range events (pe)  69, -12  77, -13  74, -16  61, -12  63, -10
swing_low_v        -0.351   -0.349   -0.345   -0.351   -0.353
sat_low_mv         64       73       72       50       54
swing_high_v       0.056    0.059    0.060    0.057    0.059
sat_high_mv        63       72       65       49       53
=================  =======  =======  =======  =======  =======

``jump_5ns_pct`` is the share of the 1-pe step that ``out`` has made 5 ns
after the charge arrives. ``base_ref_mv`` is the idle level of ``out``
against vref_csa, and the swing rows give the ends that ``out`` reaches,
also against vref_csa. The ``sat`` rows give the smallest VDS - VDSAT over
time of M1 to M4 during each event. Every device stays in saturation at each
corner run while ``out`` swings from at least 0.345 V below vref_csa to at
least 56 mV above it, with at least 49 mV to spare (ff_hot). At ss_hot the
50-pe step reads 0.10% larger per pe than the 1-pe step, against 0.05% or
less at the other corners. At tt the fast part of the step, which the zero
of Rz gives at once, is 33% of the step 5 ns after the charge arrives, 1.6 mV
per pe.

GAIN switch (plain runs of ``preamp_gain.sp``, schematic):

==========================  ======  =======  ======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================  ======  =======  ======  ======  =======
ron_ohm                     42.7    72.5     73.3    34.5    24.4
fb_level_v (IN)             0.588   0.659    0.559   0.527   0.628
step_mv_pe (``gain`` high)  2.561   2.293    2.292   2.875   2.871
step_100pe_mv_pe            2.561   2.293    2.293   2.874   2.871
lin_err_100_pct             -0.014  -0.003   0.057   -0.022  -0.032
swing_100_v                 -0.258  -0.231   -0.231  -0.290  -0.291
gain_ratio                  0.519   0.516    0.516   0.523   0.524
==========================  ======  =======  ======  ======  =======

The ratio is slightly above one half because Rf takes back less of the
charge in 300 ns when the feedback capacitance is 60 pF.

Noise at ``out`` in nV per root Hz (plain runs of ``preamp_noise.sp``,
schematic, ``gain`` low):

=================================  ======  ======
Figure                             tt      ss_hot
=================================  ======  ======
input_2m5_nv (M1)                  15.8    16.4
source_2m5_nv (M3)                 7.5     8.2
cascodes_2m5_nv (M2, M4)           0.6     0.5
bias_2m5_nv (local bias, filters)  2.9     2.4
feedback_2m5_nv (Rf, Rz1, Rz2)     3.5     4.1
servo_2m5_nv (with vref_csa)       3.0     2.8
sink_2m5_nv (part of the servo)    3.0     2.8
sipm_2m5_nv (Rs, 50 Ohm)           8.7     8.6
rest_2m5_nv                        0.5     0.5
total_2m5_nv                       20.3    21.0
total_1m_nv                        27.3    26.6
servo_1m_nv                        8.1     7.3
=================================  ======  ======

The ``2m5`` figures are read at 2.5 MHz and the ``1m`` figures at 1 MHz.
The local bias group holds M12 to M16, M24 to M26, R1, R2 and the three
filters. The servo's share is its sink mirror (MQ, MN1, MN2, RQ, RN1 and
RN2). It is a current at IN, so it rises toward low frequency with the
impedance of Cf. ``rest`` holds the GAIN switch, its drivers and the
integrator load. M3 adds about a quarter of the noise power of M1.

Supply step (plain runs of ``preamp_supply.sp``, schematic, 10 mV on
``vdd``, changes in mV):

==============================  ======  =======  ======  ======  =======
Figure                          tt      ss_cold  ss_hot  ff_hot  ff_cold
==============================  ======  =======  ======  ======  =======
in_200ns_mv                     0.006   0.008    0.009   0.006   0.005
out_200ns_mv                    0.065   0.074    0.092   0.074   0.063
in_peak_mv                      0.047   0.051    0.062   0.044   0.040
out_peak_mv                     0.51    0.62     0.95    0.43    0.34
out_end_mv (at 59 us)           0.33    0.52     0.51    0.29    0.23
out_peak_quiet_mv               0.51    0.62     0.95    0.43    0.34
out_end_quiet_mv (at 59 us)     0.21    0.33     0.29    0.17    0.20
==============================  ======  =======  ======  ======  =======

The ``200ns`` figures are read 200 ns after the step and the peaks over the
59 us after it. IN moves by less than 0.07 mV. The largest change at
``out`` comes at the end of the 1 ns edge itself at every corner, and it is
the same with the servo on a quiet supply, so it couples through the
preamplifier's own devices. 200 ns later ``out`` is within 0.1 mV of its
level before the step, and it then drifts by 0.2 to 0.5 mV over the run, of
which the servo's supply accounts for 0.21 mV or less.

Channel figures
---------------

The channel rows that this block sets (peaking times, held gain, pm_csa,
noise, walk and linearity) are given once, in the results table of the
channel overview (noonshaper, section Results), from the signoff run at
the five corners.

What was not run
----------------

- The step bench was not run with the GAIN switch closed. The gain bench
  covers 100 pe with ``gain`` high at all five corners.
- The block's own benches were not run with mismatch, nor at the corner
  crossings.
- The settling of the bias filters and of the servo at power-up, and a GAIN
  change while events arrive, were not simulated. Every bench starts from
  the operating point.
- The supply bench applies one 10 mV step. Supply ripple over frequency was
  not run.
- The noise bench runs only at tt and ss_hot, as the specification names.
