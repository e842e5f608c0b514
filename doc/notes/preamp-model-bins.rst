No model bin above 1,010 um
===========================

Symptom
-------

A 2,000 um nfet_01v8 drawn as one instance with ``nf`` fingers stopped the
simulation with "could not find a valid modelname".

Cause
-----

ngspice selects the kit's bins on the total W of an instance, and the
widest nfet_01v8 and pfet_01v8 bins end at 1,010 um. ``nf`` does not change
that.

Fix
---

Every wide device in ``design/preamp.sch`` is an instance of about 100 um
(fingers of about 5 um) with ``mult`` setting the total, well under the
1,010 um limit of the widest bin.
