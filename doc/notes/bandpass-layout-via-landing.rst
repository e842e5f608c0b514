Via enclosure errors on every channel drop
==========================================

The first band-pass layout passed LVS but failed DRC at almost every via: about 1,800 Magic errors (via.5a - via.4a, via2.4a - via2.4, met3.4) and the matching KLayout rules (via.5a, m2.5, via2.5, via3.5, m4.3). The drops from the source and drain strips ended at the centre of a via1 placed on the metal2 track, and the metal3 jumpers and resistor links ended at their via2.

Cause
-----

A via that Magic paints at its minimum size carries only the enclosure that every side needs (0.055 um for via1). Both decks also ask for a larger enclosure on one pair of opposite sides (0.085 um for via1 and via2, 0.09 um for via3). A wire that stops at the via's centre leaves one of those sides short. A via3 stacked on a via2 with nothing else on metal3 also fails the metal3 minimum area (m3.6).

Fix
---

Every cut in ``design/bandpass.tcl`` is drawn by one procedure that first paints a landing pad on each metal, longer along the wire it joins (metal1 0.26 x 0.32 um and metal2 0.32 x 0.26 um for via1, 0.37 um for via2, 0.38 um for via3). Links and jumpers run at least 0.3 um past their last via, and the stacked via at Rz gets a 0.6 um metal3 square. If you add a via by hand, use the same procedure.
