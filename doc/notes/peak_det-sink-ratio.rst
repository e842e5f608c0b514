Peak detector: leakage sink 15 times too large
==============================================

The first sink mirror was sized for about 2 nA from the W/L ratios, but it
drew 29 nA at tt. The narrow reference M20 (W = 0.42 um, L = 8 um) carried
62 nA, about four times what its W/L share of the 10 uA reference predicts,
and the second mirror divided by 2 instead of 8. At 29 nA the held value lost
about 2 mV between the peak and the hold edge.

The sink diode M21 is now W = 4 um, L = 1 um and the sink M22 is W = 0.42 um,
L = 8 um. The measured sink is 1.3 to 2.5 nA over the four corners. Note that
a pfet_01v8 with L = 20 um aborts at the ss corners (a model bin with a
negative Pclm is fatal in ngspice), so keep the PMOS reference at L = 8 um or
shorter.
