Flipped-voltage follower margin
===============================

Failure
-------

Without compensation the follower's own loop (drain to gate) crossed at about
1.3 GHz with 37 to 39 deg of phase margin at tt, ss_cold and ff_hot
(``sim/blocks/fvf_loop.sp``, C2 bank at code 7 behind R2 as the load).

Cause
-----

The drain node of the lvt follower has a high impedance and only the gate of
the shunt device on it, so its pole lies close to the output pole.

Fix
---

One Cu (0.12 pF MIM) from the drain node to vss makes that pole dominant. The
block bench then gives 71 to 73 deg at about 430 MHz at the same three
corners, and the channel's stability bench gives 57 to 61 deg at the four
corners with the band-pass input as the real load.

With the junction of the follower's isolated p-well (about 0.14 pF) and the
extracted band-pass input on fvf_out, one Cu left 49.0 deg at ff_cold. The
compensation is now a MIM of two Cu of area, which gives 60.1 deg there.
