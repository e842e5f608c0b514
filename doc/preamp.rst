Charge preamplifier
===================

The preamplifier (``preamp``) integrates the SiPM charge on a 30 pF MIM
feedback capacitor and turns it into a negative step at ``out`` of about
5 mV per photoelectron. It is a folded-cascode OTA with an NMOS input pair
in nfet_01v8 and pfet_01v8 only, DC-coupled to the SiPM through ``fb``. The
schematic is ``design/preamp.sch``.

Circuit
-------

The input pair M1 and M2 (2,000 um each at L = 0.5 um) runs at 0.58 mA per
side from the tail M11, which gives 13 mS at tt. M1 takes ``inm`` and M2
takes a filtered copy of ``vref``. The pair folds into the PMOS sources M3
and M4, which carry 0.78 mA each at a VDSAT of 0.12 V or less, so each
folded branch keeps 0.15 to 0.23 mA. The PMOS cascodes M5 and M6 and the
wide-swing NMOS mirror M7 to M10 complete the stage. ``out`` sits on the M1
side, so a rise at ``inm`` pulls ``out`` down. The output node is the only
high-impedance node and sets the dominant pole, with the SiPM and the
integrator attached.

Every current and cascode bias comes from the 10 uA at ``ib``:

- M12 is the ``ib`` diode. The tail is 115 times its size.
- M14 is a 1/77 replica of M3, cascoded by M24 so that it sees the VDS of
  M3. Without that cascode the mirror error starved the folded branches at
  ss_cold (see the note on the PMOS source mirror).
- M26 and one Ru (R1) set ``vcp`` so that M3 and M4 sit at a VDS of about
  0.22 V.
- M15, R2 and the replica M16 set ``vcn`` for the NMOS cascodes in the same
  way.

The feedback network joins ``out`` and ``fb``. Cf is 24 cells of
cap_mim_m3_1 (30 pF) with its bottom plate on ``out``. Rf is 7 Ru in series
(150 kOhm), so Rf Cf is 4.5 us. The OTA input ``inm`` is a separate port.
The channel netlist joins ``fb`` and ``inm``, and the loop bench breaks the
loop there.

``vref`` passes through 20 Ru (428 kOhm) and a 40 pF MIM (17 us) before it
reaches M2. Because vref reaches ``out`` with the noise gain of about 12,
the filter must keep its own noise small beside the input pair. At tt it
adds 1.3% of the pair's noise power at 2.5 MHz and 5.7% at 1 MHz. The
filter starts from the operating point in every bench, so its settling is
never seen. On a real power-up you must allow about 100 us for it.

GAIN switch
-----------

With ``gain`` low, the range is 50 pe and no switch is in the signal path.
With ``gain`` high, a second 30 pF (C2) is connected from ``out`` to ``fb``
through the lvt transmission gate M17 and M18, and the step per pe halves.
The switch sits on the ``fb`` side. Its Ron is 41 Ohm at ss_cold, so Ron
times 30 pF is about 1 ns. While the switch is open, the weak lvt keeper M19
ties the free plate ``cg`` to ``out``, so C2 holds no charge and ``cg``
follows ``out`` inside the rails. The keeper is off when ``gain`` is high.
Two inverters (M20 to M23) drive the switch gates from the pin.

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
``vref`` through 20 kOhm from 1.15 V at ss_cold, 0.85 V at ff_hot and 1.0 V
at tt and ss_hot. It loads ``out`` with the integrator at code 7 (one Ru
into 49 Cu) and hangs the SiPM model (320 pF behind 50 Ohm) on ``fb``.

======================  ======================================================
Bench                   What it runs
======================  ======================================================
preamp_op.sp            idle transient of 2 us. Input-pair gm, supply current
                        at ``vdd``, ``out`` level, VDSAT and VDS of M3 and the
                        smallest VDS - VDSAT of the OTA devices
preamp_loop.sp          loop gain at the (``inm``, ``fb``) break by voltage
                        and current injection, with ``gain`` low and high
preamp_step.sp          1 pe and 50 pe events with ``gain`` low, then events
                        sized to take ``out`` past vref - 0.33 V and past
                        vref + 50 mV, with the saturation margins over time
preamp_gain.sp          Ron of the GAIN switch at the ``fb`` level, 1 pe and
                        100 pe with ``gain`` high, and 1 pe with ``gain`` low
preamp_noise.sp         .noise at ``out``, split into the input pair, the PMOS
                        sources, the NMOS mirror and the vref filter
======================  ======================================================

The step per pe is read 300 ns after the event. By then Rf has taken back
about 7% of the charge, so the step is below Q/Cf. Both amplitudes lose the
same fraction, so the linearity error is unaffected. The transient step is
held at 0.05 ns for the whole run, because a coarser step reports 0.2% of
false nonlinearity.

Results
-------

Every figure below comes from the schematic, netlisted as above, with the
estimated wire loads in place.

Operating point (``preamp_op.sp``):

=========================  ======  =======  ======  ======
Figure                     tt      ss_cold  ss_hot  ff_hot
=========================  ======  =======  ======  ======
gm_ms (M1)                 12.96   15.56    11.37   10.91
idd_ma (``vdd`` pin)       1.586   1.537    1.577   1.618
vout_v                     1.000   1.150    1.000   0.850
vdsat_top_v (M3)           0.108   0.094    0.120   0.119
vds_top_v (M3)             0.222   0.226    0.252   0.208
sat_margin_mv              114     132      132     89
=========================  ======  =======  ======  ======

The supply current includes the 40 uA of the local bias branches and
excludes the 10 uA at ``ib``.

Loop gain (``preamp_loop.sp``):

==========================  ======  =======  ======  ======
Figure                      tt      ss_cold  ss_hot  ff_hot
==========================  ======  =======  ======  ======
pm_csa_deg                  118.5   123.8    115.1   114.5
f_cross_mhz                 5.52    7.26     4.79    4.26
t_low_db (1 kHz)            70.3    69.9     68.1    68.4
t_above_db                  -3.7    -3.0     -4.1    -4.2
pm_csa_gain1_deg            119.0   124.7    115.3   114.5
f_cross_gain1_mhz           5.98    7.88     5.12    4.66
==========================  ======  =======  ======  ======

``t_above_db`` is the largest loop gain above twice the crossing. Above
about 20 MHz the 50 Ohm isolates the 320 pF, and the loop gain flattens at
roughly gm times 50 Ohm instead of falling. It stays below 0 dB at every
corner, so there is a single crossing. At tt the phase passes -180 deg near
530 MHz, where the loop gain is about -20 dB.

Charge step and output range (``preamp_step.sp``, ``gain`` low):

==========================  ======  =======  ======  ======
Figure                      tt      ss_cold  ss_hot  ff_hot
==========================  ======  =======  ======  ======
step_1pe_mv                 4.981   4.483    4.470   5.544
step_50pe_mv                4.982   4.486    4.472   5.544
lin_err_pct                 0.014   0.064    0.036   -0.003
out_low_50_v                0.750   0.925    0.776   0.572
in_step_50_mv               14.4    13.4     15.1    15.5
sat_50_mv                   100     119      111     73
swing_low_v                 -0.345  -0.342   -0.344  -0.344
sat_low_mv                  83      97       80      62
swing_high_v                0.060   0.059    0.058   0.056
sat_high_mv                 109     98       125     85
==========================  ======  =======  ======  ======

The ``sat`` rows give the smallest VDS - VDSAT over time of M1 to M11 during
each event. Every OTA device stays in saturation while ``out`` swings from
vref - 0.34 V to vref + 55 mV at each corner run.

GAIN switch (``preamp_gain.sp``):

==========================  ======  =======  ======
Figure                      tt      ss_cold  ff_hot
==========================  ======  =======  ======
ron_ohm                     41.8    40.8     31.6
step_mv_pe (``gain`` high)  2.572   2.304    2.884
step_100pe_mv_pe            2.572   2.304    2.884
lin_err_100_pct             0.006   0.016    -0.002
swing_100_v                 -0.257  -0.231   -0.288
gain_ratio                  0.516   0.514    0.520
==========================  ======  =======  ======

The ratio is slightly above one half because Rf takes back less of the
charge in 300 ns when the feedback capacitance is 60 pF.

Noise at ``out`` in nV per root Hz at 2.5 MHz (``preamp_noise.sp``):

==========================  ======  ======
Figure                      tt      ss_hot
==========================  ======  ======
pair_2m5_nv                 22.7    22.6
sources_2m5_nv (M3, M4)     13.3    13.5
mirror_2m5_nv (M9, M10)     15.0    14.7
filter_2m5_nv               2.6     2.1
total_2m5_nv                35.2    33.9
filter_pair_1m_pct          5.7     3.9
filter_pair_2m5_pct         1.3     0.9
==========================  ======  ======

The PMOS sources and the NMOS mirror together add about 80% to the noise
power of the input pair. The channel noise bench judges whether that fits
the preamplifier's share.

What was not run
----------------

- The step bench was not run with the GAIN switch closed at ss_hot, and the
  gain bench was not run at ss_hot.
- No mismatch run and no crossing corner (ff_cold_lowrc, ff_cold_low,
  ss_hot_low) was run on this block.
- The vref filter's power-up settling and a GAIN change while events arrive
  were not simulated.
- The channel benches (peaking, linearity at OUT, noise in pe) belong to the
  channel and were not run here.
