Pole-zero cancellation and baseline holder
==========================================

Plan
----

This plan was written before the circuits below were built, and a reviewer
who had no part in it read it beside the specification (see the design
review record, section "Review of the pole-zero cancellation and the baseline
holder").

**Why.** The preamplifier's step decays with tau_f = (Rf + Rz) Cf, about
4.5 us, and the C2 bank of the band-pass stage differentiates that decay into
an undershoot after every pulse: up to 9.7% of the peak at code 7, lasting
13 to 24 us. At 100 kHz only about half of the 10-pe events at code 2 are
held within 1% of an isolated event.

**Pole-zero cancellation.** Each C2 bank bit (7, 14 and 28 units Cu of
8.2 um cap_mim_m3_1, bottom plate on ``in`` = fvf_out, top plate on its own
node p2b0 to p2b2) gets its own resistor Rpz_i between ``in`` and its top
plate, with Rpz_i C2_i = tau_f. The bit's nfet switch sits between the top
plate and R2, so it takes the bit and its Rpz together. This moves the
stage's zero from s = 0 to s = -1/tau_f at every code.

- Rpz is res_high_po 0.35 um wide, in units of 0.35 x 95.95 um (94.2 kOhm at
  tt): 12, 24 and 48 units for bits 2, 1 and 0 (1.13, 2.26 and 4.52 MOhm),
  84 units in all. Against Rf + Rz (seven 0.69 x 44.3 um units plus Rz) the
  ratio holds within 0.2% over the res corners and -40 to 85 C (an
  operating-point run of both). The 0.35 um width rather than Rf's 0.69 um
  costs that 0.2% and saves three quarters of the area and about two thirds
  of the body capacitance, which turns each Rpz into a distributed RC line
  (R C / 6 acts as a negative capacitance across C2 near 1/(2 pi tau_f)).
- Cf is built of 24.85 um cells and C2 of 8.2 um cells, so the MIM edge term
  moves Cf/C2 by +2.5% and -1.9% between the cap corners. That, not Rpz,
  sets the residual undershoot, about 0.2% of the peak at code 7.
- The C2 keepers (weak pfets that held an off C2 plate at vdd) go: Rpz ties
  an off plate to ``in``, inside the rails, and a keeper at vdd would push
  up to 1.1 uA through Rpz into fvf_out.
- GAIN = 1 adds a second Cf. A second Rf (seven units, the same cell) with an
  lvt transmission gate at the ``fb`` end switches in with it, so tau_f and
  the cancellation hold in both ranges. The gate sits at IN's level (about
  1.06 V), where an nfet_01v8_lvt and pfet_01v8_lvt pair has a Ron well
  under 1% of Rf at ss_cold.

**The DC path.** Rpz passes DC from fvf_out to vsum. The stage's DC gain from
``in`` to ``out`` becomes -G with G = R3 / (R2 + Rpz(code)): 0.031 at
code 1, 0.066 at code 2, 0.22 at code 7. Three things cross it:
(1) fvf_out rests 0.35 to 0.75 V above vcm_sh, which would pull sh_out's
baseline down by 10 to 170 mV depending on code and corner; (2) the
preamplifier's servo holds the top of csa_out, so at an event rate r it lifts
csa_out's DC level by r times the area of the csa_out pulse, and sh_out's
baseline falls by r times the area of the sh_out pulse (1.8% of a 10-pe peak
at code 2, 4 to 5% at code 7, at 100 kHz); (3) a DC shift at csa_out crosses
with the same gain. vcm_sh cannot follow fvf_out instead, because a 50-pe
peak would then pass the peak detector's 0.75 V ceiling at ss_cold.

**Baseline holder.** A new block ``blh`` holds the baseline of sh_out at
vcm_sh by moving the reference of the band-pass OTA: its output drives the
band-pass stage's ``vcm`` pin (which reaches the OTA's non-inverting input
through the existing 7-unit, 3.8 pF filter), and vcm_sh goes only to the
holder as its reference. Since sh_out's DC level is vcm_bp (1 + G) -
G fvf_out, the holder settles vcm_bp at (vcm_sh + G fvf_out) / (1 + G),
0.25 to 0.42 V, and sh_out's baseline at vcm_sh. vsum follows vcm_bp, so no
current is injected at vsum, which sits only 0.25 V above vss and has no
room for a quiet current sink.

The holder is one-sided, so that the positive pulses barely move it:

- A first stage compares sh_out (pfet_01v8_lvt MA) with vcm_sh (MR, 1.25
  times wider) on a 1 uA tail into two 0.9 MOhm res_high_po loads, a gain of
  about 13.
- A second stage (pfet_01v8_lvt pair MC, MD on a 50 nA tail) steers its tail
  into the hold node through MC when sh_out is below the rest point; MD's
  side goes to vss. A constant leak of about 1 nA (nfet_01v8, 1/20 um, from
  a weak-inversion mirror) pulls the hold node down at all times.
- The hold node carries 10 pF of MIM to vss and is the holder's output.
  The rest point is where MC carries the leak, a few millivolts from vcm_sh.
- During a pulse MC is off and only the leak acts: 1 nA over 1 us moves
  the hold node by 0.1 mV, so sh_out by about 0.12 mV. Below the rest point
  the push rises to 50 nA (3.6 mV/us), so the holder answers a falling
  baseline quickly and a pulse slowly.
- Small-signal loop: A1 times the push's gm at the leak current
  (1 nA / n U_T), into the hold capacitance and Cvcm, times (1 + G): a
  crossing near 5 kHz; the vcm filter's pole near 40 kHz is the second pole,
  so about 80 deg of phase margin. The loop is broken for the phase margin
  between the holder's ``hold`` port and the band-pass stage's ``vcm`` pin.
- At an event rate with duty D (the share of time sh_out is above the rest
  point), the push must average the leak over the baseline time only, so the
  baseline sits about n U_T ln(1/(1 - D)) / A1 lower: 0.28 mV at D = 0.1
  (10-pe events at code 7, 100 kHz).
- An NMOS lvt diode from the hold node to vcm_sh clamps the hold node near
  vcm_sh + 0.4 V, so that code 0 (which holds sh_out at vss) or power-up
  leaves the hold node within 0.4 V of its rest; it recovers at the leak
  rate, about 0.1 mV/us.
- Bias: a 2 uA mirror output of the bias block, ``ib_blh``.
- Noise: the hold node's noise reaches the OTA's reference through the
  10 pF hold capacitor and the vcm filter; at the shaping frequencies the
  holder's loop gain is far below 1.

**Rows.** ``undershoot`` (undershoot_pct: the largest excursion of sh_out of
either sign from its pre-event baseline, from the end of the pulse, taken as
the peak plus five peaking times, to 5 us after the event, as a share of the
peak; 50 pe at codes 1, 2, 7 with GAIN = 0 and 100 pe at code 7 with
GAIN = 1; at most 1% at every corner; undershoot_dc_pct the same at code 7
with 2 uA of DC input current); ``pm_blh`` (at least 45 deg); ``pedestal_codes``
(OUT's pedestal from vcm_sh at codes 1, 2, 7, within +-20 mV). The pedestal
mean and sigma rows, the noise row and every other row stay met. A planted
fault sizes one Rpz bit for its neighbour.

**Model and rate.** The model carries Rpz per code (the band-pass stage's
zero at -1/tau_f) and the holder (a hold-node integrator with a
one-sided push and a constant leak). The pile-up sweep runs at tt and
ss_hot, and one transistor run of about 20 10-pe events at 100 kHz at codes
2 and 7 at tt is compared with the model.

How it works
------------

The pole-zero resistors sit in the band-pass stage (``design/bandpass.sch``).
Each C2 bank bit has its own chain of res_high_po units of 0.35 by 97.1 um
(95.3 kOhm at tt) from ``in`` to the bit's top plate: 48 units for bit 0,
24 for bit 1 and 12 for bit 2. The bit's switch sits between the top plate
and R2, so it takes the capacitor and its resistor together, and every code
has its zero at -1/tau_f. The chains replace the C2 keepers. An off bit's
plate is tied to ``in`` through its own resistor.

Against Rf + Rz the 0.35 um unit holds its ratio within 0.2% over the
resistor corners and from -40 to 85 C (an operating-point run of both). The
unit length was set from the tail bench at tt, where the first length left a
slow tail of the pulse's own sign, about 1.5% of over-cancellation. At the
length now drawn the slow tail 3 us after a 50-pe event is +0.029% of the
peak at code 1 (bit 0 alone), -0.004% at code 2 (bit 1) and -0.033% at code 4
(bit 2), so the distributed capacitance of the long chains needs no
correction of the unit counts (plain run of the tail deck at codes 1, 2 and
4, tt, schematic).

In the 100-pe range a second Rf of seven units (``Rg1`` to ``Rg7`` in
``design/preamp.sch``) joins ``fb`` through an lvt transmission gate (M27,
M28) that switches with the second Cf. Each Cf keeps its own Rz in series,
so the two feedback branches are equal and tau_f stays (Rf + Rz) Cf.

The baseline holder (``design/blh.sch``, subcircuit ``blh``) compares sh_out
with vcm_sh and drives the band-pass stage's ``vcm`` pin, which reaches the
OTA's non-inverting input through the stage's own 147 kOhm and 3.8 pF
filter. sh_out's DC level is vcm_bp (1 + G) - G fvf_out, so the holder
settles vcm_bp where sh_out's baseline meets vcm_sh. vsum follows vcm_bp,
so no current is injected at vsum.

- The first stage is the pfet_01v8_lvt pair MA (``sense``) and MR (``ref``)
  on a 1 uA tail into two 0.9 MOhm loads, a gain of about 13 in weak
  inversion. The n-wells sit on vdd, which keeps the pair saturated at
  ff_hot.
- The second stage (MA2, MR2) on a 0.5 uA tail drives two 1.4 MOhm loads,
  a gain of about 10. It first had 264 kOhm in each source for a gain of 3.5,
  which left the holder too slow to take back the servo's wander at code 7
  (note: Servo ramp in the pile-up at ss_hot).
- MC pushes the 50 nA tail into the hold node while sh_out is below its
  rest point. MD is 40 times wider (40/1 um against 1/1 um), so with the
  inputs equal MC carries about the leak. The leak MB7 (nfet_01v8, 1/20 um, about 1 nA from a
  weak-inversion mirror) pulls the hold node down at all times.
- CH (10 pF of cap_mim_m3_1) holds the node. During a pulse MC is off and
  only the leak acts, so a 1 us pulse moves the hold node by about 0.1 mV.
- At code 0 the band-pass stage holds sh_out at vss. A three-input NOR of
  the code bits then opens the push with MS, and the leak takes the hold node
  to vss. When a code is set again the push brings sh_out back from below.
  At 85 C with typical or fast transistors the open MS leaks more than MB7,
  so the hold node rises at code 0 and sh_out comes back from above at the
  leak's pace.
- The bias is ``ib_blh``, a 2 uA output of the bias block.

Ports
-----

======== ========= ===========================================================
Port     Direction Function
======== ========= ===========================================================
sense    input     sh_out
ref      input     vcm_sh, the level at which sh_out's baseline is held
hold     inout     hold node, drives the band-pass stage's vcm pin (loop break)
tau0     input     code LSB, CMOS level
tau1     input     code bit 1
tau2     input     code MSB
ib       input     2 uA sourced into the block
vdd      supply    1.62 V to 1.98 V
vss      supply    ground
======== ========= ===========================================================

The channel script joins ``hold`` and the band-pass stage's ``vcm`` as
``vcm_bp``. In ``noonshaper_loops`` they stay apart as ``blh_hold`` and
``blh_gate``, and the bench ``sim/blh.sp`` breaks the loop there.

Results
-------

The rows below come from the signoff run (``make test``), transistors with
the band-pass stage extracted, at the five corners.

============ ======= ======= ======= ======= ======= ======================
Figure       tt      ss_cold ss_hot  ff_hot  ff_cold Limit
============ ======= ======= ======= ======= ======= ======================
tail code 1  0.252   0.346   0.320   0.297   0.261   (% of the peak)
tail code 2  0.283   0.230   0.237   0.360   0.337   (% of the peak)
tail code 7  0.443   0.364   0.398   0.559   0.476   undershoot, at most 1%
tail GAIN 1  0.424   0.340   0.377   0.542   0.465   undershoot, at most 1%
tail 2 uA    0.444   0.364   0.398   0.558   0.476   undershoot_dc, at most 1%
pm_blh (deg) 86.6    85.2    87.4    88.6    84.9    at least 45
crossing kHz 31-38   35-45   18-21   16-19   64-81   (codes 1 to 7)
pedestal mV  5.30    4.80    6.31    6.10    4.13    within 20 (code 2)
============ ======= ======= ======= ======= ======= ======================

The tail is the largest excursion of sh_out from its baseline from five
peaking times after the peak to 5 us after a 50-pe event (100 pe with
GAIN = 1). Most of it on the extracted stage comes from the extra
capacitance that the extraction puts on the C2 units, about 5% of each
(band-pass guide, section Layout). On the schematic the same bench gives
0.13% at code 7 at tt.

``sim/review/holder_code0.sp`` sets code 7 after 20 us at code 0, where at
tt and ss_cold the hold node has fallen to a few millivolts. sh_out's
baseline starts 235 mV (ss_cold 254 mV) below vcm_sh, overshoots by 0.9 mV at
tt (5.9 mV at ss_cold) and is within 1 mV of its rest 58 us (345 us) after
the code change (plain runs of the schematic).
