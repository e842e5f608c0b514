noonshaper datasheet
====================

noonshaper is one readout channel for a silicon photomultiplier (SiPM) in a PET
detector, in SKY130 at 1.8 V. It integrates the charge of each SiPM pulse,
shapes it into a unipolar CR-RC2 pulse with one of seven shaping times from
25 to 175 ns, and holds the pulse height on OUT for an ADC. A 50-photoelectron
(pe) event of 160 fC per pe gives about 400 mV at OUT. Every block is a
transistor-level circuit, and the band-pass stage is drawn.

All three time constants of the shaper use one res_high_po unit resistor with
binary-weighted MIM banks on the same 3-bit code, so the seven settings track
each other over process, supply and temperature.

Block diagram
-------------

::

              IBIAS --> bias --> (currents to every block, vref_csa, vref_in, vcm_sh)

                  +---------+ csa_out +------------+  x  +-----+ fvf_out +----------+ sh_out +----------+
     SiPM     +-->| preamp  |---+---->| integrator |---->| fvf |-------->| bandpass |---+--->| peak_det |--> OUT
     320 pF --+   | Cf, Rf  |   |     | R1, C1 bank|     +-----+         | C2||Rpz  |   |    | HOLD,    |    2 pF
     50 Ohm   |   +---------+   |     +------------+                   | R3||C3   |   |    | RESET    |
       IN ----+ GAIN, vref_in   |        TAU[2:0]                      +----------+   |    +----------+
              |   +---------+   |                                     vcm_bp ^        |
              +---| servo   |<--+  vref_csa                             +----------+   |
             sink +---------+                                           |   blh    |<--+  vcm_sh
                                                                        +----------+

A charge Q into IN moves csa_out down by Q/Cf (Cf = 30 pF), and Rf (150 kOhm)
brings it back with Rf Cf = 4.5 us. The passive integrator R1 C1 and the
band-pass stage (R2 and C2 in series at its input, R3 parallel to C3 in its
feedback) form H(s) = -(C2/C3) s tau / (1 + s tau)^3 with C2/C3 = 7, so the
pulse at sh_out is positive and peaks near 2 tau. The flipped-voltage follower
(fvf) keeps the band-pass stage from loading the integrator. The peak
detector follows sh_out upward and keeps its largest value on OUT.

Each C2 bit carries a pole-zero resistor Rpz with Rpz C2 = (Rf + Rz) Cf, so
the stage's zero cancels the preamplifier's decay and a pulse leaves no
undershoot. Rpz also gives the stage a small DC gain from fvf_out, so the
baseline holder (blh) compares sh_out with vcm_sh and moves the band-pass
stage's reference, vcm_bp, until sh_out's baseline sits at vcm_sh. It acts
quickly when sh_out falls below its baseline and only at a leak's pace while
a pulse lifts sh_out above it.

The preamplifier is a recycling folded-cascode OTA with IN on one input and
vref_in on the other, so IN rests at vref_in, 1.01 to 1.12 V over the corners
and 45 to 60 mV under vref_csa. The baseline servo sinks the DC current at IN
that places the top of csa_out at vref_csa (about 1.1 V), a standing 0.28 to
0.38 uA through Rf, and the SiPM's dark current on top. Charge events
only pull csa_out down, so the servo follows only the top of csa_out, and an
event does not move it within its shaping time (see Baseline servo below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 10 uA bias current, sourced into the pin
   * - IN
     - input
     - SiPM anode, DC-coupled, held at vref_in, 1.01 to 1.12 V over the
       corners (the preamplifier's reference input)
   * - TAU[2:0]
     - input
     - shaping code 1 to 7 for tau = 25 to 175 ns in 25 ns steps; code 0 turns the band-pass stage off
   * - GAIN
     - input
     - 0 selects the 50-pe range (Cf = 30 pF), 1 the 100-pe range (60 pF)
   * - HOLD
     - input
     - 1 keeps OUT and ignores the input
   * - RESET
     - input
     - 1 clears OUT to the shaper baseline
   * - OUT
     - output
     - held peak, for a 2 pF load

TAU, GAIN, HOLD and RESET are static CMOS levels. The subcircuit is
``noonshaper`` in ``build/noonshaper.spice`` (``make channel``), with the
pins ``in out tau0 tau1 tau2 gain hold reset ibias vdd vss``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - IBIAS
     - 10 uA
   * - SiPM
     - 320 pF behind 50 Ohm
   * - Load on OUT
     - 2 pF
   * - Charge, GAIN = 0
     - 1 to 50 pe of 160 fC
   * - Charge, GAIN = 1
     - 2 to 100 pe
   * - DC input current into IN
     - at most 11.25 uA (see DC input current)

Operation
---------

After power-up, allow 60 ms before the first event with up to 2 uA of DC
input current. With more, the servo starts later, and at ss_cold with
11.25 uA an event 60 ms after power-up is not yet read. The baseline servo
starts with its sink off and brings csa_out within 5 mV of its final level in
39.7 (no DC input current) to 58.3 ms (2 uA) at ss_cold and 3.7 to 12.8 ms at
ff_hot, with the supply ramped from 0.2 V (``make startup``, transistors,
band-pass stage extracted). The baseline holder has sh_out within 1 mV of its
level after 0.1 to 0.5 ms. When code 7 follows code 0, the holder brings
sh_out's baseline back within 1 mV in 58 us at tt and 345 us at ss_cold
(``sim/review/holder_code0.sp``, schematic). At 85 C with typical or fast
transistors the hold node does not fall at code 0, and at ff_hot the return
fails to come within 345 us.

Assert RESET for at least 200 ns before an event and release it. OUT then
tracks the shaper baseline a few millivolts above it (the pedestal). Assert
HOLD after the pulse has peaked, which is 2 tau plus the lag of the chain (see
the peaking times below, at most 379.1 ns at the 175 ns setting), and read OUT
80 ns later. The peaking times count from the first 1% crossing of sh_out,
which lags the charge, so give HOLD some margin after them. The
characterisation benches release RESET 200 ns before the event and assert
HOLD 300 ns after it at the 50 ns setting. Subtract the
pedestal, which you can read with no event in the same sequence, because the
channel has no trim.

Electrical characteristics
--------------------------

Every figure in this table comes from ``signoff run signoff/noonshaper.toml``
at the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap
high), ss_hot (1.62 V, 85 C, res and cap high), ff_hot (1.98 V, 85 C, res and
cap low) and ff_cold (1.98 V, -40 C, res and cap low), with the band-pass stage
simulated from its extracted layout and every other block from its schematic.
Typical is tt, and min and max are taken over the corners or samples that the
last column names. Rows with samples are mismatch runs with fixed seeds. Unless
a row says otherwise, GAIN is 0 and the event is 10 pe at the 50 ns setting.
The model row compares the behavioural model with the transistors.

.. include:: datasheet_table.rst

Power by block
--------------

Idle power at tt, 1.8 V, from ``make block DECK=sim/power_blocks.sp
CORNER=tt VIEW=extracted`` (transistors, band-pass stage extracted), which
puts every block on its own supply meter. The last column is the channel as
it stands, with the pole-zero resistors and the baseline holder. The others
are the same bench on the channel with the earlier preamplifiers: the
common-source input with the servo, retired because the specification names
a folded-cascode OTA, the plain folded cascode that was built before the
recycling one, and the recycling one before the holder was added.

.. list-table::
   :header-rows: 1

   * - Block
     - Common-source input and servo (mW)
     - Plain folded cascode (mW)
     - Recycling folded cascode (mW)
     - With pole-zero cancellation and holder (mW)
   * - preamp
     - 1.506
     - 3.131
     - 2.298
     - 2.298
   * - servo
     - 0.007
     - 0.004
     - 0.004
     - 0.004
   * - bandpass
     - 0.697
     - 0.697
     - 0.697
     - 0.696
   * - blh
     - 
     - 
     - 
     - 0.009
   * - fvf
     - 0.200
     - 0.200
     - 0.200
     - 0.200
   * - peak_det
     - 0.144
     - 0.144
     - 0.144
     - 0.144
   * - bias (with the servo's 10 uA and the holder's 2 uA)
     - 0.141
     - 0.141
     - 0.141
     - 0.146
   * - integrator
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - IBIAS pin (10 uA)
     - 0.018
     - 0.018
     - 0.018
     - 0.018
   * - Total
     - 2.713
     - 4.336
     - 3.503
     - 3.515

In the recycling folded cascode the PMOS devices that fold the input pair's
current copy it twice over from the other side, so they carry signal too. It
reaches the transconductance of a plain folded cascode with 1.2 mA of tail
from 0.92 mA. The holder and its bias add 14 uW. The signoff run's power row
gives 3.52 mW at tt, which meets the stretch row of 3.6 mW with 0.08 mW to
spare.

Area
----

The band-pass stage is drawn (``design/bandpass.tcl``, ``make layout``). It
takes 43,957 um2 (250.0 by 175.8 um), of which the row of pole-zero
resistors on its left takes a strip 72 um wide, and it adds 1,970 fF of
extracted wiring capacitance. Before the pole-zero resistors it took
34,879 um2 (198.4 by 175.8 um). It is clean in DRC and LVS (``signoff run
signoff/bandpass.toml``).

The other blocks are not drawn. Their devices and MIM capacitors add up to
119,200 um2 (101,900 um2 of MIM) in the schematics, the baseline holder's
10 pF hold capacitor, its 5,100 um of 0.35 um resistor and the servo's 30 pF
hold capacitor included. With the MIM
at the pitch of the drawn array (2.2 times its area) and the other devices
at four times theirs, the channel is estimated at 0.29 mm2 (``make area``,
an estimate from the schematics). The drawn band-pass stage takes about 4.5
times its 9,863 um2 of devices, so an uncompacted channel would come nearer
0.54 mm2.

.. image:: bandpass_layout.png
   :width: 60%

Pedestal
--------

The pedestal is OUT with no event, less vcm_sh. It is not trimmed. The
baseline holder keeps sh_out's baseline within 0.25 mV of vcm_sh at every
code, and the peak detector adds its own offset of about 4 to 6 mV. The
pedestal bench of the signoff run (transistors, band-pass stage extracted)
gives OUT's pedestal at codes 1, 2 and 7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 1 (mV)
     - Code 2 (mV)
     - Code 7 (mV)
     - sh_out's baseline, code 2 (mV)
   * - tt
     - 5.30
     - 5.30
     - 5.29
     - 0.12
   * - ss_cold
     - 4.80
     - 4.80
     - 4.80
     - 0.11
   * - ss_hot
     - 6.31
     - 6.31
     - 6.30
     - 0.24
   * - ff_hot
     - 6.10
     - 6.10
     - 6.08
     - 0.09
   * - ff_cold
     - 4.13
     - 4.13
     - 4.12
     - 0.02

Without the holder the pole-zero resistors would pull sh_out's baseline down
by a different amount at each code, 10 mV at code 1 to 61 mV at code 7 at tt.
Over six mismatch samples at tt the pedestal's mean is 5.7 mV and its sigma
5.4 mV (the function bench of the signoff run). The holder's input pair adds
its offset to the peak detector's. Before the holder the same bench gave a
mean of 4.5 mV and a sigma of 4.7 mV. A 50-pe event therefore stays inside
the peak detector's range at every corner.

Undershoot and pile-up
----------------------

Each C2 bank bit carries a pole-zero resistor, so the reset decay of the
preamplifier (Rf Cf, 4.5 us at tt) no longer leaves a negative tail after a
pulse. After a 50-pe event the largest excursion of sh_out from its baseline,
from five peaking times after the peak on, is 0.23 to 0.35% of the peak at
the 25 and 50 ns settings and 0.36 to 0.56% at 175 ns, and sh_out is back
within 1 mV of its baseline after 0.5 to 3.6 us (``make undershoot``,
transistors, band-pass stage extracted, five corners). Without the
resistors the tail reached about 3% of the peak at 25 ns, 4% at 50 ns and
10% at 175 ns, and took 8 to 24 us to return within 1 mV. The full tables
are in Limits of use, and this table gives the tail as a share of the peak
with the resistors (the largest excursion of either sign) and, in
parentheses, the undershoot without them (``make undershoot``, 2026-12-21
and, on the earlier channel, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Code
     - tt (%)
     - ss_cold (%)
     - ss_hot (%)
     - ff_hot (%)
     - ff_cold (%)
   * - 1
     - 0.25 (3.01)
     - 0.35 (2.71)
     - 0.32 (2.76)
     - 0.30 (3.33)
     - 0.26 (3.18)
   * - 2
     - 0.28 (4.06)
     - 0.23 (3.84)
     - 0.24 (3.92)
     - 0.36 (4.41)
     - 0.34 (4.23)
   * - 7
     - 0.44 (9.70)
     - 0.36 (9.67)
     - 0.40 (9.71)
     - 0.56 (9.81)
     - 0.48 (9.74)

The project's row undershoot judges the same excursion
up to 5 us after the event, also with GAIN = 1 and with 2 uA of DC input
current: 0.56% at ff_hot at most (limit 1%).

The behavioural model carries the pole-zero cancellation and the baseline
holder, and ``make sweep-pileup`` runs it with 10-pe events at random times (a
fixed seed) from 10 kHz to 4 MHz at tt and ss_hot. Each event that finds the
channel idle starts one read cycle (HOLD after the peak, a sample, then 200 ns
of RESET), and the events inside that dead time add their charge only. Each
held value is read against the idle pedestal, as a single-sample readout
sees it.

.. include:: results/pileup.rst

At 100 kHz, 270 of 281 events (96.1%) read within 1% of an isolated event at
the 50 ns setting and 253 of 270 (93.7%) at 175 ns at tt, and 257 of 281
(91.5%) and 229 of 270 (84.8%) at ss_hot. Before the pole-zero cancellation
the same sweep gave 142 of 281 (50.5%) and 82 of 270 (30.4%) at tt, with the
common-source preamplifier and its servo. An event that falls on the pulse
of an earlier one still reads up to about 200% high, which the RMS error
shows. The misses are those and events that read 1 to 3% low after close
predecessors, where the servo's ramp under the events reaches sh_out through
the band-pass stage's DC path before the holder takes it back (note: Servo
ramp in the pile-up at ss_hot). At 4 MHz the follower runs out of room and
the held values collapse. A transistor run of 20 events at 100 kHz at tt
agrees with the model event by event (model guide, section Events at
100 kHz).

The plot gives the tt rows.

.. image:: plots/pileup.png
   :width: 80%

DC input current
----------------

The SiPM is DC-coupled, so its dark current flows into IN. The baseline servo
sinks it, together with the standing 0.28 to 0.38 uA that Rf carries because
IN rests at vref_in, 50 mV below vref_csa (``make block
DECK=sim/blocks/preamp_op.sp`` at each corner, transistors, schematic), and
keeps the top of csa_out at vref_csa. Up to the largest current that the servo
can sink, the held gain and the INL do not move. With 2 uA they agree with
those at no current within 0.001 mV/pe and 0.001% FS at every corner. Beyond
it Rf carries the excess, csa_out falls, and the follower runs out of room at
the bottom of a 50-pe event. The largest DC current at which the held gain and
the INL still meet their limits is 15.25 uA at tt, 11.25 uA at ss_cold,
11.75 uA at ss_hot, 20.00 uA at ff_hot and 20.00 uA at ff_cold (``make
dc-current``, transistors, band-pass stage extracted). Keep the DC input
current at or below 11.25 uA. The common-source preamplifier that this one
replaced took 8.25 uA at ss_hot in an earlier run of the same target.

Dark current
------------

A SiPM's dark current is not a DC current but single-photoelectron pulses:
2 uA is about 12.5 MHz of 160 fC pulses. Each one steps csa_out by 5 mV and
decays with Rf Cf, so csa_out carries about 28 mV rms of pile-up. The servo
follows the top of csa_out, so under such a train the mean of csa_out sits 37
to 52 mV below its level with the same current as DC, with 27 to 33 mV rms
(``make sweep-darkcount``, model, every corner, 1-pe pulses with and without
one pulse in five doubled by crosstalk, run with the common-source
preamplifier and its standing sink of 3.5 uA, not rerun with the folded
cascode). The band-pass stage removes the slow
part, and the pulses that fall within the shaping time leave 11.5 mV rms at
sh_out at ss_cold (``make dark-train``, transistors, 300 us, not yet settled).
A 50-pe event then reads 1.2 to 1.8% low on average, with 3.2 to 4.8% rms
from event to event, against an isolated event with no dark current. That
spread is the pulses' own, and a servo that followed the mean of csa_out
instead gives the same figures at four corners (and worse at ss_hot). The
transistor run and the model's sweep in this section were made on the
earlier common-source preamplifier and have not been rerun. The model's
table:

.. include:: results/darkcount.rst

GAIN = 1
--------

GAIN = 1 switches a second 30 pF into the feedback, so the range becomes
100 pe and the held gain falls to about half. In the preamplifier bench the
ratio of the two gains is 0.516 to 0.524 over the five corners, and a 100-pe
step stays within 0.04% of a straight line (``preamp_gain.sp``, schematic).
GAIN = 1 is signed off as a mode by the gain1 rows of the table above: from 2
to 100 pe at the 50 ns setting the held-peak INL is at most 0.106% of the
100-pe height (ff_hot) and the peaking time moves by at most 0.76% (ss_cold),
against 1% and 3% (transistors, band-pass stage extracted).
The model's sweep of 2 to 100 pe at the 50 ns setting gives the table below,
with the static transfer measured at GAIN = 0 and taken by the level at
sh_out (``make sweep-linearity``):

.. include:: results/gain1.rst

Behavioural model
-----------------

The model (``model/noonshaper.sv``, see Behavioural model) runs in Icarus
Verilog and Verilator with parameters measured on the transistor blocks at
each corner, the baseline servo, the pole-zero resistors and the baseline
holder included. Its held amplitude of a 25-pe event at the 50 ns setting
agrees with the transistors within 0.17% (ff_cold) and 0.10% at tt, the model
row of the table above. Part of the gain over the earlier 0.54% is the
bench's own: its transistor run now steps at most 0.1 ns, where the earlier
0.5 ns print step let the charge pulse lose about 0.9% of its charge at tt.
The benches function, linearity and the model's transfer deck still use the
0.5 ns step, so their absolute mV/pe may read about 0.9% low. They were not
changed, because every row they feed is relative or far from its limit.

Fine linearity
--------------

``make sweep-linearity`` runs the model from 1 to 50 pe in 0.5 pe steps at
every setting and corner, and the transistors' linearity bench at the 50 ns
setting at every corner beside it. The model carries the channel's static
transfer, measured at each corner at the 50 ns setting (see Behavioural
model), so its INL follows the transistors' there and is an estimate at the
other settings.

.. include:: results/linearity.rst

The held gain rises from the 25 ns to the 75 ns setting at every corner
because the preamplifier's lag takes less of a longer pulse. Above 75 ns it
keeps rising at tt and at the ff corners, and it stays within 1% at the ss
corners. The model's INL is 0.026 to 0.157% FS over every setting and corner.
At the 50 ns setting and the linearity row's points the transistors' INL is
0.029 to 0.108% FS, and the model's is 0.008 to 0.016% FS below it at every
corner, because the transistors hold the smallest events a little higher
than the model does. The INL of the transistors is also in the table of
characteristics and in the INL plot below.

.. image:: plots/linearity.png
   :width: 80%

Stretch rows
------------

.. list-table::
   :header-rows: 1

   * - Stretch row
     - Figure
     - Stretch limit
     - Status
   * - Input-referred noise, 50 ns setting
     - 0.0623 pe rms at ss_hot, 0.0563 at tt
     - at most 0.07
     - met
   * - Idle power at tt
     - 3.50 mW
     - at most 3.6
     - met

Both come from the signoff run (transistors, band-pass stage extracted). The
noise is an estimate from .noise.

Porting note
------------

The architecture follows the slow-shaper chain of the EASIROC front-end:
a capacitive-feedback preamplifier, a passive RC integrator buffered into an
active band-pass filter with R2 C2 in series and R3 parallel to C3, and a peak
detector (PSpice High-Level Model and Simulations of the EASIROC Analog
Front-End, sections 4, 5 and 7). The original runs from 3.3 V (An ASIC
front-end for fluorescence and Cherenkov light detection with SiPM for space
and ground applications, section 3). Three things changed in the port to
1.8 V.

Headroom. At 1.62 V the preamplifier output has about 0.35 V of room below its
baseline, so Cf is 30 pF to keep 50 pe (8 pC) within it, and a second 30 pF
behind the GAIN switch gives the 100-pe range. The preamplifier is a folded
cascode, as in the original, but the 1.8 V supply leaves too little current
for a plain one to meet the stretch power with its noise, so its folding
devices recycle the input pair's current (The recycling folded cascode: a
general enhancement of the folded cascode amplifier, section II). The input is DC-coupled with a
res_high_po reset (Rf Cf = 4.5 us, at least twenty times the longest tau),
which is why a DC input current is a limit of use here. The buffer between the
integrator and the band-pass stage is a flipped-voltage follower. Its
follower transistor sits in an isolated p-well with its body on its source, so
the body effect costs neither gain nor linearity at the low levels that
1.8 V leaves (fvf_out rests near 0.5 V).

Real amplifiers. The reference model analyses the shaper with ideal
amplifiers, where H(s) = -(C2/C3) s tau / (1 + s tau)^3 peaks at exactly
2 tau (section 5, equations 2 to 4). Here every amplifier has finite gain and
bandwidth, and the preamplifier with 320 pF at its input adds a lag of 30 to
45 ns. A zero (Rz in series with Cf) cancels most of it. At the 25 ns setting
the peaking time is 42 to 63 ns over the corners against 2 tau = 50 ns, and at
the 50 ns setting 77 to 115 ns against 100 ns, inside the specification's
windows (80 ns at 25 ns, 40% of 2 tau from 50 ns up).

Capacitor banks in place of separate resistors. The reference chain sets its
three time constants with a different resistor in each stage (20, 50 and
200 kOhm) and switched capacitor branches (section 5, equation 8). Here all
three stages use one res_high_po unit (about 21 kOhm) and MIM banks of one
8.2 um unit capacitor, so R1 C1, R2 C2 and R3 C3 are built from the same two
devices and move together over process and temperature. The unit RC spreads
from 0.73 to 1.32 of its typical value over the corners, while the seven
peaking times stay within 2% of a straight line.

Plots
-----

Every plot is drawn by ``make plots`` (``scripts/plots.tcl``) from the last
signoff run and the model sweeps.

.. image:: plots/pulses.png
   :width: 80%

.. image:: plots/peaking.png
   :width: 80%

.. image:: plots/inl.png
   :width: 80%

.. image:: plots/noise.png
   :width: 80%
