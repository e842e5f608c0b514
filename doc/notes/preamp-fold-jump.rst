Fast part of the step lost in the fold
======================================

Failure
-------

The first plain folded cascode, with 4,500 um per input device, 0.5 um PMOS
cascodes and an output mirror of 100/1 um, made only 18.9% of the 1-pe step
at ``out`` within 5 ns of the charge at tt (``jump_5ns_pct`` of
``sim/blocks/preamp_step.sp``, schematic), 13 to 27% over the corners. The
common-source preamplifier had made 33%, and a fast trigger needs that part.
Raising the tail to 1.6 mA gave 24.9% and to 2.0 mA 29.8%, the second at
6 mW for the channel.

Cause
-----

The OTA's transconductance was 11.9 mS at low frequency, but it lagged by
about 1.5 ns (17 deg at 32 MHz, 50 deg at 100 MHz, from a run with ``out``
held). A linear model of the preamplifier with the SiPM showed that a pole
near 100 MHz in the transconductance alone takes the share from 35% to 21%.
Three things made that lag: the capacitance of the 4,500 um input devices at
IN and at the folding node, the slow pole of the long, degenerated output
mirror that half of the signal passes through, and 1.5 pF of Cf's bottom
plate on ``out``.

Fix
---

The input devices went to 2,500 um, the PMOS and NMOS cascodes to 0.35 um,
the output mirror to 50/0.5 um, and Cf's bottom plate to the node between Cf
and Rz. Each step was run alone at tt: the smaller inputs gave 23.4%, the
shorter cascodes and mirror 24.1%, the moved bottom plate 21.3%, all of them
together 28.5%, and Rz of 20 um kept the peaking windows. The recycling
folded cascode that followed keeps the same fast nodes and makes 28.3% at
tt.
