preamp operating point with the servo

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* force
Vdd vdd 0 {vdd}
Vmeter_preamp vdd vdd_preamp 0
Vmeter_servo vdd vdd_servo 0
Iib_preamp vdd ib_pre dc 10u
Iib_servo vdd ib_srv dc 10u
Vgain gain_src 0 0
Rgain gain_src gain 1k

* vref_csa from the bias block, its current outputs held at 0.7 V
Ibias vdd ibias dc 10u
Vbias_pre bias_pre 0 0.7
Vbias_fvf bias_fvf 0 0.7
Vbias_bp bias_bp 0 0.7
Vbias_pd bias_pd 0 0.7
Vbias_srv bias_srv 0 0.7
xbias ibias bias_pre bias_fvf bias_bp bias_pd vref_csa vref_in vcm_sh bias_srv ib_blh vdd 0 bias

* sipm, no pulse
Cd sipm 0 320p
Rs sipm in 50

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
xpreamp in in out vref_in gain ib_pre vdd_preamp 0 diode diode preamp
Vmeter_sink in sink 0
xservo out vref_csa sink servo_gate servo_gate ib_srv vdd_servo 0 servo

* probe
.save v(out) v(in) v(vref_csa) v(vref_in) i(vmeter_preamp) i(vmeter_servo) i(vmeter_sink)
.save @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xpreamp.xm2.msky130_fd_pr__nfet_01v8[id] @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[id]
.save @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[id] @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[gm]
.save @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[id] @m.xpreamp.xm4.msky130_fd_pr__pfet_01v8[id]
.save @m.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id] @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id]
.save @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
echo "preamp_op: idle transient"
tran 2n 2u

* average over the settled end
meas tran gm avg @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[gm] from=1.5u to=2u
meas tran idd avg i(vmeter_preamp) from=1.5u to=2u
meas tran idd_servo avg i(vmeter_servo) from=1.5u to=2u
meas tran itail avg @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran iin avg @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran iref avg @m.xpreamp.xm2.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran iin_a avg @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran gm_a avg @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[gm] from=1.5u to=2u
meas tran itop avg @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[id] from=1.5u to=2u
meas tran ibranch_out avg @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id] from=1.5u to=2u
meas tran ibranch_mir avg @m.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id] from=1.5u to=2u
meas tran isink avg i(vmeter_sink) from=1.5u to=2u
meas tran vout avg v(out) from=1.5u to=2u
meas tran vin avg v(in) from=1.5u to=2u
meas tran vref avg v(vref_csa) from=1.5u to=2u
meas tran vref_in avg v(vref_in) from=1.5u to=2u
meas tran vdsat_top avg @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat] from=1.5u to=2u
meas tran vds_top avg @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds] from=1.5u to=2u

* smallest VDS - VDSAT of the input, source, cascodes, mirror and tail
let sat_m1 = minimum(abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m1a = minimum(abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
compose sat_all values $&sat_m1 $&sat_m1a $&sat_m3 $&sat_m6 $&sat_m8 $&sat_m10 $&sat_m11
let sat_margin_mv = minimum(sat_all) * 1e3
echo "  margins m1 m1a m3 m6 m8 m10 m11: $&sat_all"

* figures
let gm_ms = gm * 1e3
let gm_ota_ms = (gm + 2 * gm_a) * 1e3
let idd_ma = idd * 1e3
let idd_servo_ua = idd_servo * 1e6
let itail_ma = itail * 1e3
let iin_ma = iin * 1e3
let iref_ma = iref * 1e3
let iin_a_ma = iin_a * 1e3
let itop_ma = itop * 1e3
let ibranch_out_ua = abs(ibranch_out) * 1e6
let ibranch_mir_ua = abs(ibranch_mir) * 1e6
let ibranch_ua = min(ibranch_out_ua, ibranch_mir_ua)
let isink_ua = isink * 1e6
let vout_v = vout
let vin_v = vin
let vref_in_v = vref_in
let vref_v = vref
let vout_ref_mv = (vout - vref) * 1e3
let vin_ref_mv = (vin - vref_in) * 1e3
let vdsat_top_v = abs(vdsat_top)
let vds_top_v = abs(vds_top)
print gm_ms gm_ota_ms idd_ma idd_servo_ua itail_ma iin_ma iin_a_ma iref_ma itop_ma ibranch_out_ua ibranch_mir_ua ibranch_ua
print isink_ua vout_v vin_v vref_in_v vin_ref_mv vref_v vout_ref_mv vdsat_top_v vds_top_v sat_margin_mv
.endc

.end
