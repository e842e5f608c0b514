Low first-stage gain of the band-pass OTA
=========================================

The first cut used a pfet_01v8_lvt input pair at L = 0.35 um over an nfet_01v8_lvt mirror at L = 0.35 um. The loop gain of the closed stage was only 42 dB at tt (``bandpass_loop.sp``), and at ff_hot the pair sat in triode with 0.13 V across it against a VDSAT of 0.17 V.

Cause
-----

With the inputs at 0.25 V, the pair's drains sit one nfet gate-source voltage above vss, so the pair keeps only 0.15 V to 0.3 V of drain-source voltage. A single-device run showed that pfet_01v8_lvt at L = 0.35 um has an intrinsic gain of 7 to 11 there, against about 30 at L = 0.7 um and 60 at L = 1 um. The first stage gave a gain of about 6.

Fix
---

The pair is now 30/0.7 and the mirror load is 20/0.5 at a lower current density, which lowers the drain voltage. The output device follows the load's density (120/0.5), to avoid systematic offset. The loop gain at 10 kHz is now 51 dB to 57 dB over the four corners, and the pair's gate load on ``vsum`` is about 80 fF.
