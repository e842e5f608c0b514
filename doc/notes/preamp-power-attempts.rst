Attempts on the stretch power
=============================

Failure
-------

The plain folded cascode, built first with its branches sized for the output
current of a 100-pe event with GAIN = 1, met every row of the specification
but drew 4.34 mW at tt (signoff, channel), over the 3.6 mW stretch row. The
other blocks draw about 1.2 mW, so the preamplifier has about 2.4 mW, or
1.3 mA.

Cause
-----

A plain folded cascode spends its tail on the pair and twice its branch
current on folding devices that carry no signal. Branches of 0.23 to
0.27 mA, which a 100-pe event needs, and a tail of 1.2 mA, which noise and
the fast part of the step need, come to 1.77 mA.

Attempts
--------

Each attempt was run on the schematic with the band-pass stage extracted,
as plain runs of the channel and block benches with signoff's init lines,
except where signoff is named. "Branch in 100 pe" is the smaller folded
branch current at its lowest during a 100-pe event with GAIN = 1
(``sim/blocks/preamp_step.sp``). For the recycling stages, gm is the OTA's
gm(M1) + 2 gm(M1A); for the plain ones it is the gm of one input device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plain folded cascode (baseline)
     - 1. Recycling, 0.35 um quarters
     - 2. Plain, at 1.25 mA
     - 3. Recycling, 0.5 um quarters (kept)
   * - Tail at tt (mA)
     - 1.21
     - 0.81
     - 0.81
     - 0.92
   * - Idle branch, tt and ss_cold (uA)
     - 253, 228
     - 132, 95
     - 199, 180
     - 179, 151
   * - gm at tt and ss_hot (mS)
     - 14.0, 12.4
     - 13.8, 12.2
     - 9.6, 8.4
     - 14.8, 13.4
   * - tp_25 at ss_hot (ns)
     - 65.4 (signoff)
     - 64.8
     - 71.9
     - 63.1 (signoff)
   * - Noise at ss_hot (pe rms)
     - 0.0628 (signoff)
     - 0.0631
     - 0.0685
     - 0.0623 (signoff)
   * - Branch in 100 pe, tt and ss_cold (uA)
     - 82, 41
     - 0.1, 0.0
     - 66, 32
     - 6.6, 0.0
   * - Power at tt (mW)
     - 4.34 (signoff)
     - 3.14
     - 3.42
     - 3.50 (signoff)
   * - Fast part of the 1-pe step at tt
     - 29.2%
     - 21.4%
     - 19.1%
     - 28.3%
   * - Outcome
     - every row met, stretch power missed
     - gain1 walk 3.24% at ss_cold, over its 3%
     - fast part of the step under 26%, noise at ss_hot 2% under the
       stretch row, tp_50 at ss_hot 131.6 ns
     - every row met, stretch power met

Attempt 1 kept the quarters at 0.35 um. Their uneven share of the tail (note:
Uneven quarters of the recycling input) starved the branches, and the 100-pe
event turned one branch off for long enough to delay its peak. Attempt 2
scaled the plain folded cascode down to the stretch budget and lost both the
noise margin and the fast part of the step with its input gm. Attempt 3 took
0.5 um quarters, and its tail and quarter width were set by six runs at tt,
ss_hot and ff_cold: 0.88 mA with 1,200 um quarters gave 23.5% of the step in
5 ns at 3.38 mW, 1.0 mA gave 28.6% (1,200 um) and 31.1% (800 um) at 3.71 mW,
0.87 mA with 800 um gave 24.4, 25.9 and 27.1% with Rz of 17, 20 and 23 um (the
last left tp_175 at ff_cold at 220.3 ns), and 0.92 mA gave 27.8% with 800 um
and 28.3% with 700 um, both at 3.50 mW.

Fix
---

The preamplifier is the recycling folded cascode of attempt 3. The stretch
power is met with 0.10 mW to spare, so any later addition to the slow
channel must be paid for elsewhere.
