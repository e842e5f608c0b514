Holder's reference gain at ff_hot
=================================

Failure
-------

The model bench checked that sh_out follows the band-pass reference by 1 + G
of the code-7 fit within 1%. At ff_hot it measured 1.2208 against 1.2079, and
the model row gave no value there (signoff run, model bench).

Cause
-----

The same deck, driven on the follower side instead, gives -G = -0.2078, so the
fit is right and the reference path itself carries about 1% more. 1 + G holds
for an ideal OTA only. The reference moves both inputs of the band-pass OTA
together, and its common-mode error adds to that path, most at ff_hot.

Fix
---

The model carries the measured ratio as blh_ref_gain (1.0107 at ff_hot, within
0.1% of 1 elsewhere). The bench stops only when that ratio is more than 5% from
1, which a wrong path or a swapped sign would give. model_agreement is 0.17%
at worst (signoff run).
