Channel noise of the first cut
==============================

Failure
-------

The first cut gave 778 uV rms at sh_out from .noise at tt, code 2, against a
1-pe peak of 6.8 mV: 0.116 pe rms, and 0.128 pe at ss_hot (limit 0.1).

Cause
-----

A per-device summary of the noise analysis put 649 uV in the band-pass stage
(its first-stage mirror loads had more gm than its input pair), and about
370 uV in the fvf current source and the bias input mirror, whose noise
modulated the follower current.

Fix
---

The mirror gates of the bias block and the fvf are filtered by a triode nfet
and 24 Cu of MIM, the preamplifier tail gate by one Ru and 20 pF, and the
band-pass OTA carries most of its first-stage current in the input pair. The
signoff run gives 0.068 pe rms at tt and 0.076 at ss_hot.
