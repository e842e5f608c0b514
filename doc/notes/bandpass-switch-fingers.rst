Fingered C2 switches fail at ff_hot
===================================

Drawing the C2 bank switches of 6 um and 12 um with 2 and 4 fingers of 3 um at L = 0.15 um stopped every deck at ff_hot. ngspice reported ``u0 at current temperature is not positive`` for the nfet_01v8 model bin that those fingers select.

Cause
-----

The kit's nfet_01v8 bin for a 3 um finger at L = 0.15 um gives a negative mobility at 85 C on the ff corner. A single 3 um device (the tau0 switch) does not hit it.

Fix
---

The C2 switches are single-finger devices (W = 3, 6 and 12 um). If you change a switch's size or fingers, run one deck at ff_hot before anything else.
