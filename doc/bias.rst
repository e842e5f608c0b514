Bias (bias)
===========

The bias block turns the 10 uA that you source into IBIAS into one 10 uA
current for each analog block and for the baseline servo, and into the two
reference voltages of the channel, and IN's reference below the first. The
schematic is ``design/bias.sch`` and
the subcircuit is ``bias``.

How it works
------------

The input diode MN0 mirrors the pin current through MN1 into the PMOS diode
MP0. Seven PMOS outputs (MP1 to MP7, 8/2 each) share one filtered gate,
pmirf. Five of them feed the blocks (MP1 to MP4, and MP7 for the servo),
which terminate their ``ib`` port in an NMOS diode and make their own biases
from it. The other two (MP5 and MP6) feed the references.

The mirror gate is filtered by MN3, an nfet_01v8 in triode with its gate on
vdd (about 0.3 MOhm), and 24 Cu of MIM to vdd. Without the filter the noise of
MN0, MN1 and MP0 reached sh_out through the fvf current source (about 260 uV
rms at tt, code 2).

vref_csa is the drain of MN2, an nfet_01v8 diode of W = 1 um and L = 3.3 um at
10 uA. At that current density the diode sits near its zero-temperature-
coefficient point, so vref_csa stays between 1.06 and 1.18 V over the corners.
The fvf input window (see the fvf block) then has room for the full 50-pe
swing below vref_csa and at least 0.2 V above it at every corner. vcm_sh is
10 uA in 25 kOhm of res_high_po, about 0.25 V.

vref_in, IN's reference, sits 45 to 60 mV under vref_csa. The 10 uA into
vref_csa flows through RREF, 5 kOhm of res_high_po, into the drain of MN2,
and MN2 keeps its gate on vref_csa, so RREF does not move vref_csa. The
preamplifier holds IN at vref_in, and the baseline servo holds the top of
csa_out at vref_csa, so Rf carries the difference. RREF and Rf are the same
res_high_po, and the servo's standing sink, 10 uA times RREF over Rf + Rz,
stays near 0.33 uA at every corner.

Note that vref_csa does not come from a replica of the fvf window. A replica
of the lvt follower plus a resistor drop moved with the resistor corner
(about 15%), which pushed vref_csa out of the window at ff_hot. The strongly
inverted diode is flat enough that no tracking is needed.

Ports
-----

========== ========= ==================================================
Port       Direction Function
========== ========= ==================================================
ibias      input     10 uA sourced into the pin
ib_pre     output    10 uA to the preamplifier
ib_fvf     output    10 uA to the fvf
ib_bp      output    10 uA to the band-pass stage
ib_pd      output    10 uA to the peak detector
ib_srv     output    10 uA to the baseline servo
vref_csa   output    level of the top of csa_out, the servo's reference,
                     high impedance
vref_in    output    IN's reference, the preamplifier's second input,
                     high impedance
vcm_sh     output    band-pass common mode, high impedance
vdd, vss   supply    1.62 to 1.98 V
========== ========= ==================================================

Results
-------

From ``sim/blocks/bias_op.sp`` on the schematic, with the block outputs held
at 0.7 V and the values read after 20 us of transient, one plain run per
corner with signoff's init lines. The crossings guide gives the same bench
at the corner crossings.

=============== ======= ======= ======= ======= =======
Figure          tt      ss_cold ss_hot  ff_hot  ff_cold
=============== ======= ======= ======= ======= =======
vref_csa (V)    1.117   1.110   1.176   1.113   1.056
vref_in (V)     1.065   1.055   1.117   1.066   1.011
step (mV)       52.7    55.1    59.6    48.2    45.0
vcm_sh (V)      0.250   0.262   0.285   0.228   0.212
ib_pre (uA)     9.83    9.46    9.71    10.04   9.91
ib_srv (uA)     9.83    9.46    9.71    10.04   9.91
supply (uA)     88.6    85.7    87.6    90.3    89.3
=============== ======= ======= ======= ======= =======

The step, vref_csa - vref_in, follows the res_high_po corner and its temperature
coefficient, from 45.0 mV (ff_cold, res low) to 59.6 mV (ss_hot, res high).
The supply figure includes the 10 uA of the pin and the 50 uA delivered to
the blocks. All outputs are the same device on the same gate and are held
at the same 0.7 V here, so ``ib_srv`` equals ``ib_pre`` at each corner.
Mismatch was not run on this block alone.
