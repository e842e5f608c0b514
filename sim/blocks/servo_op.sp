servo operating point with the preamplifier

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* parameters (idc is the DC input current)
.param idc=0

* force
Vdd vdd 0 {vdd}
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

* sipm with a DC current into IN, in the signal's direction
Cd sipm 0 320p
Rs sipm in 50
Idc 0 sipm dc {idc}

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* sense is out, or vref_csa + 0.3 V while force is at 1
Vforce force 0 dc 0 pwl(0 0 10u 0 11u 1)
Bsense sense 0 v = v(out) + v(force) * (v(vref_csa) + 0.3 - v(out))

* dut
xpreamp in in out vref_in gain ib_pre vdd 0 diode diode preamp
Vmeter_sink in sink 0
xservo sense vref_csa sink servo_gate servo_gate ib_srv vdd 0 servo

* probe
.save v(out) v(vref_csa) v(sense) v(servo_gate) i(vmeter_sink)
.save v(xservo.va) v(xservo.vb) v(xservo.tail2) v(xservo.dc)
.save @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xservo.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

* closed loop with no and with 2 uA of DC input current
foreach microamps 0 2
  echo "servo_op: idle at $microamps uA"
  alterparam idc = {$microamps}u
  reset
  op
  let hold = v(servo_gate)
  let va = v(xservo.va)
  let vb = v(xservo.vb)
  let tail2 = v(xservo.tail2)
  let drain = v(xservo.dc)
  let out_ref = (v(out) - v(vref_csa)) * 1e3
  let imb6 = @m.xservo.xmb6.msky130_fd_pr__nfet_01v8[id] * 1e9
  let imb7 = @m.xservo.xmb7.msky130_fd_pr__nfet_01v8[id] * 1e9
  let imc = @m.xservo.xmc.msky130_fd_pr__nfet_01v8[id] * 1e9
  let imp3 = @m.xservo.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
  let isink = i(vmeter_sink) * 1e6
  let vds_mc = @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vds]
  let sat_mc = (vds_mc - @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let sat_mb6 = (tail2 - @m.xservo.xmb6.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  set label = "{$microamps}ua"
  echo "hold_{$label}_v = $&hold"
  echo "va_{$label}_v = $&va"
  echo "vb_{$label}_v = $&vb"
  echo "tail2_{$label}_v = $&tail2"
  echo "dc_{$label}_v = $&drain"
  echo "out_ref_{$label}_mv = $&out_ref"
  echo "imb6_{$label}_na = $&imb6"
  echo "imb7_{$label}_na = $&imb7"
  echo "imc_{$label}_na = $&imc"
  echo "imp3_{$label}_na = $&imp3"
  echo "isink_{$label}_ua = $&isink"
  echo "vds_mc_{$label}_v = $&vds_mc"
  echo "sat_mc_{$label}_mv = $&sat_mc"
  echo "sat_mb6_{$label}_mv = $&sat_mb6"
end

* sense held 0.3 V above vref_csa, operating point
echo "servo_op: sense forced, operating point"
alterparam idc = 0
reset
alter vforce dc = 1
op
let hold = v(servo_gate)
let tail2 = v(xservo.tail2)
let drain = v(xservo.dc)
let imc = @m.xservo.xmc.msky130_fd_pr__nfet_01v8[id] * 1e9
let isink = i(vmeter_sink) * 1e6
let vds_mc = @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vds]
let sat_mc = (vds_mc - @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "hold_forced_v = $&hold"
echo "tail2_forced_v = $&tail2"
echo "dc_forced_v = $&drain"
echo "imc_forced_na = $&imc"
echo "isink_forced_ua = $&isink"
echo "vds_mc_forced_v = $&vds_mc"
echo "sat_mc_forced_mv = $&sat_mc"

* same step in time from the idle state, forced at 10 us
echo "servo_op: sense forced at 10 us, transient"
reset
tran 100n 300u 0 200n
meas tran ipull find @m.xservo.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] at=15u
meas tran hold_20 find v(servo_gate) at=20u
meas tran hold_40 find v(servo_gate) at=40u
meas tran hold_end find v(servo_gate) at=300u
let sat_mc_t = @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xservo.xmc.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sat_mc_min min sat_mc_t from=10u to=300u
meas tran isink_end find i(vmeter_sink) at=300u
let ipull_na = ipull * 1e9
let hold_slew_mv_us = (hold_40 - hold_20) / 20u * 1e-3
let hold_end_v = hold_end
let sat_mc_min_mv = sat_mc_min * 1e3
let isink_end_ua = isink_end * 1e6
print ipull_na hold_slew_mv_us hold_end_v sat_mc_min_mv isink_end_ua
.endc

.end
