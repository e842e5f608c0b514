Peak detector: input pair out of saturation at the baseline
===========================================================

In the first cut, the input pair loaded into nfet_01v8 diodes (W = 2 um,
L = 1 um). Their VGS of 0.72 V at tt sat close to the tail, which is only one
lvt VSG above the 0.25 V baseline, so M2 had about 0.1 V from source to drain
and fell into triode. With 25 uA drawn from OUT the operating point settled
with OUT at 19 mV instead of near the input.

The loads are now nfet_01v8_lvt diodes, which sit about 0.2 V lower. With a
0.2 V input M2 keeps 0.27 V from source to drain at ff_hot and 0.44 V at
ss_cold (VDSAT 0.13 V and 0.08 V). The tracking loop reads 60 to 64 degrees
at the four corners.
