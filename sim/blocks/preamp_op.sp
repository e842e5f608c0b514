preamp operating point

* include
.include $ROOT/build/netlist/preamp.spice

* force
Vdd vdd 0 {vdd}
Vsense vdd vdd_dut 0
Iib vdd ib dc 10u
Vgain gain_src 0 0
Rgain gain_src gain 1k

* vref level of the corner, behind the bias block's 20 kOhm
* Rset carries 1 mA, so vset reads 1.15 V at 1.62 V and -40 C, 0.85 V at
* 1.98 V and 1.0 V otherwise. It is a resistor because only instance
* expressions can see temper.
Iset 0 vset dc 1m
Rset vset 0 R={1000*(vdd < 1.7 ? (temper < 0 ? 1.15 : 1.0) : (vdd > 1.9 ? 0.85 : 1.0))}
Eref vref_src 0 vset 0 1
Rref vref_src vref 20k

* sipm, no pulse
Cd sipm 0 320p
Rs sipm in 50

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
Xdut in in out vref gain ib vdd_dut 0 preamp

* probe
.save v(out) v(in) i(vsense)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm11.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
echo "preamp_op: idle transient"
tran 2n 2u

* gm, current and levels over the settled end
meas tran gm avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] from=1.5u to=2u
meas tran idd avg i(vsense) from=1.5u to=2u
meas tran vout avg v(out) from=1.5u to=2u
meas tran itail avg @m.xdut.xm11.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran itop avg @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id] from=1.5u to=2u
meas tran vdsat_top avg @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat] from=1.5u to=2u
meas tran vds_top avg @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds] from=1.5u to=2u

* smallest VDS - VDSAT of the OTA devices
let sat_m1 = minimum(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m2 = minimum(abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m7 = minimum(abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m9 = minimum(abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m4 = minimum(abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m5 = minimum(abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
compose sat_all values $&sat_m1 $&sat_m2 $&sat_m7 $&sat_m8 $&sat_m9 $&sat_m10 $&sat_m11 $&sat_m3 $&sat_m4 $&sat_m5 $&sat_m6
let sat_margin_mv = minimum(sat_all) * 1e3
echo "  margins m1 m2 m7 m8 m9 m10 m11 m3 m4 m5 m6: $&sat_all"

* figures
let gm_ms = gm * 1e3
let idd_ma = idd * 1e3
let vout_v = vout
let itail_ma = itail * 1e3
let itop_ma = itop * 1e3
let vdsat_top_v = abs(vdsat_top)
let vds_top_v = abs(vds_top)
print gm_ms idd_ma vout_v itail_ma itop_ma vdsat_top_v vds_top_v sat_margin_mv
.endc

.end
