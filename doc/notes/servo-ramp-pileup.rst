Servo ramp in the pile-up at ss_hot
===================================

Failure
-------

With pole-zero cancellation and the baseline holder in place, the pile-up
sweep of the model held 96.1% of the 10-pe events at 100 kHz within 1% at
code 2 and 90.7% at code 7 at tt, but only 84.0% and 63.3% at ss_hot,
against targets of 85% and 70% (``make sweep-pileup``, model, tt and
ss_hot). The misses read 1 to 3% low.

Cause
-----

While events keep csa_out below the servo's rest point, the servo's leak
ramps its sink up at I_leak / C_S, and the pull-back takes the extra sink
away once csa_out is back above it. Under random events that ramp follows
the clustering of the events, and the pole-zero path carries the resulting
wander of csa_out to sh_out with the stage's DC gain, 0.066 at code 2 and
0.21 at code 7. In model runs at ss_hot with the servo's sink gain set to
zero the sweep held 96.1% and 79.3%. The holder's first version crossed at
10 to 12 kHz and took that wander back too slowly at code 7.

Fix
---

Model runs at ss_hot placed the fix. Three times the servo's hold
capacitance alone gave 91.1% and 73.7%, and together with three times the
holder's gain ahead of its push 91.5% and 84.8% (tt 96.1% and 93.7%). CS is
now 24 cells of cap_mim_m3_1 (30 pF), which moves the servo's crossing to
0.3 to 1.0 kHz at tt with about 88 deg of margin. The holder's second stage
lost its source resistors, which raises its gain from about 3.5 to about 10,
and MC and MD are 1 um long, so their gates add no pole near the holder's new
crossing of 37 to 45 kHz at tt (85 deg). The start from power-up is slower
in proportion, so the start-up deck now runs for 120 ms.
