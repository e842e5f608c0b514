preamp charge step and output range

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* options
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

* parameters
.param npe=1 tq=100n gain_level=0

* force
Vdd vdd 0 {vdd}
Iib_preamp vdd ib_pre dc 10u
Iib_servo vdd ib_srv dc 10u
Vgain gain_src 0 {vdd*gain_level}
Rgain gain_src gain 1k

* vref_csa from the bias block, its current outputs held at 0.7 V
Ibias vdd ibias dc 10u
Vbias_pre bias_pre 0 0.7
Vbias_fvf bias_fvf 0 0.7
Vbias_bp bias_bp 0 0.7
Vbias_pd bias_pd 0 0.7
Vbias_srv bias_srv 0 0.7
xbias ibias bias_pre bias_fvf bias_bp bias_pd vref_csa vref_in vcm_sh bias_srv ib_blh vdd 0 bias

* sipm, npe photoelectrons of 160 fC
Irise cath sipm EXP(0 {npe*160u} {tq} 1n 1 1)
Ifall sipm cath EXP(0 {npe*160u} {tq} 2n 1 1)
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
xpreamp in in out vref_in gain ib_pre vdd 0 diode diode preamp
xservo out vref_csa in servo_gate servo_gate ib_srv vdd 0 servo

* probe
.save v(out) v(in) v(vref_csa)
.save @m.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id] @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id] @m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[id]
.save @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* Keep the step at 0.05 ns for the whole run. A coarser step lets the
* timestep control integrate the 1 ns source differently at 1 and 50 pe,
* which reads as 0.2% of false nonlinearity.

* Read out against vref_csa. A measure keeps about six digits, which on
* the absolute level of out would round the 1 pe step by up to 0.04%.

* step per pe at 1 pe
echo "preamp_step: 1 pe"
alterparam npe = 1
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran base avg out_ref from=50n to=90n
meas tran vref avg v(vref_csa) from=50n to=90n
meas tran level find out_ref at=400n
let half = (base + level) / 2
let step = base - level
meas tran t_half when out_ref=$&half fall=1

* the jump that the zero of Rz gives at once, 5 ns after the charge arrives
meas tran at_jump find out_ref at=105n
let jump = (base - at_jump) / step
set jump_1 = "$&jump"
set step_1 = "$&step"
set base_1 = "$&base"
set vref = "$&vref"
set t_half_1 = "$&t_half"

* step per pe at 50 pe
echo "preamp_step: 50 pe"
alterparam npe = 50
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran base avg out_ref from=50n to=90n
meas tran in_base avg v(in) from=50n to=90n
meas tran level find out_ref at=400n
meas tran out_low min out_ref
meas tran in_peak max v(in)
let half = (base + level) / 2
let step = (base - level) / 50
meas tran t_half when out_ref=$&half fall=1
set step_50 = "$&step"
set t_half_50 = "$&t_half"
set out_low_50 = "$&out_low"
set in_step_50 = "$&in_peak - $&in_base"

* smallest folded branch current over the event
let branch_50 = min(minimum(abs(@m.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id])), minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id])))
set branch_50 = "$&branch_50"

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m1a = minimum(abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
compose sat_50_all values $&sat_m1 $&sat_m1a $&sat_m3 $&sat_m6 $&sat_m8 $&sat_m10 $&sat_m11
let sat_50_mv = minimum(sat_50_all) * 1e3
set sat_50 = "$&sat_50_mv"
echo "  margins at 50 pe, m1 m1a m3 m6 m8 m10 m11: $&sat_50_all"

* range ends, sized from the 1 pe step to pass vref - 0.33 V and vref + 50 mV
let npe_low = ceil(($base_1 + 0.34) / $step_1)
let npe_high = -ceil((0.055 - $base_1) / $step_1)
set npe_high = "$&npe_high"
echo "preamp_step: $&npe_low pe"
alterparam npe = $&npe_low
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran low_end min out_ref

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m1a = minimum(abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
compose sat_low_all values $&sat_m1 $&sat_m1a $&sat_m3 $&sat_m6 $&sat_m8 $&sat_m10 $&sat_m11
let sat_low_mv = minimum(sat_low_all) * 1e3
let swing = low_end
set swing_low = "$&swing"
set sat_low = "$&sat_low_mv"
echo "  margins at the low end, m1 m1a m3 m6 m8 m10 m11: $&sat_low_all"

echo "preamp_step: $npe_high pe"
alterparam npe = $npe_high
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran high_end max out_ref

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m1a = minimum(abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm1a.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
compose sat_high_all values $&sat_m1 $&sat_m1a $&sat_m3 $&sat_m6 $&sat_m8 $&sat_m10 $&sat_m11
let sat_high_mv = minimum(sat_high_all) * 1e3
let swing = high_end
set swing_high = "$&swing"
set sat_high = "$&sat_high_mv"
echo "  margins at the high end, m1 m1a m3 m6 m8 m10 m11: $&sat_high_all"

* 100 pe in the 100-pe range
echo "preamp_step: 100 pe, gain high"
alterparam gain_level = 1
alterparam npe = 100
reset
tran 0.05n 500n 0 0.05n
let branch_100 = min(minimum(abs(@m.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id])), minimum(abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id])))
set branch_100 = "$&branch_100"

* largest current that out sinks over the event, against its idle value
let sink_100 = abs(@m.xpreamp.xm8.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id])
let sink_100_peak = maximum(sink_100) - sink_100[0]
set sink_100 = "$&sink_100_peak"

* figures
let step_1pe_mv = ($step_1) * 1e3
let step_50pe_mv = ($step_50) * 1e3
let lin_err_pct = (step_50pe_mv / step_1pe_mv - 1) * 100
let lag_50_ns = ($t_half_50 - $t_half_1) * 1e9
let vout_base_v = $vref + $base_1
let base_ref_mv = ($base_1) * 1e3
let out_low_50_v = $vref + $out_low_50
let in_step_50_mv = ($in_step_50) * 1e3
let sat_50_mv = $sat_50
let swing_low_v = $swing_low
let sat_low_mv = $sat_low
let swing_high_v = $swing_high
let sat_high_mv = $sat_high
let jump_5ns_pct = $jump_1 * 100
let branch_min_50pe_ua = $branch_50 * 1e6
let branch_min_100pe_gain1_ua = $branch_100 * 1e6
let sink_peak_100pe_gain1_ua = $sink_100 * 1e6
print jump_5ns_pct branch_min_50pe_ua branch_min_100pe_gain1_ua sink_peak_100pe_gain1_ua
print step_1pe_mv step_50pe_mv lin_err_pct lag_50_ns vout_base_v base_ref_mv out_low_50_v in_step_50_mv sat_50_mv
print swing_low_v sat_low_mv swing_high_v sat_high_mv
.endc

.end
