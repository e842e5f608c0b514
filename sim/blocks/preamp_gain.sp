preamp GAIN switch and 100 pe range

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* options
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

* parameters
.param npe=1 tq=100n gain_state=1

* force
Vdd vdd 0 {vdd}
Iib_preamp vdd ib_pre dc 10u
Iib_servo vdd ib_srv dc 10u
Vgain gain_src 0 {gain_state * vdd}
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
.save v(out) v(in) v(vref_csa) v(xpreamp.cg)
.save @m.xpreamp.xm17.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpreamp.xm18.msky130_fd_pr__nfet_01v8_lvt[gds]

.control
set num_threads=1
* Keep the step at 0.05 ns, as in preamp_step.sp, so that 1 and 100 pe are
* integrated alike, and read out against vref_csa to keep its microvolts.

* switch resistance at the IN level, from the idle part of the run
echo "preamp_gain: GAIN = 1, 1 pe"
alterparam gain_state = 1
alterparam npe = 1
reset
tran 0.05n 500n 0 0.05n
meas tran gds_p avg @m.xpreamp.xm17.msky130_fd_pr__pfet_01v8_lvt[gds] from=50n to=90n
meas tran gds_n avg @m.xpreamp.xm18.msky130_fd_pr__nfet_01v8_lvt[gds] from=50n to=90n
meas tran v_fb avg v(in) from=50n to=90n
let out_ref = v(out) - v(vref_csa)
meas tran base avg out_ref from=50n to=90n
meas tran level find out_ref at=400n
let ron = 1 / (gds_p + gds_n)
let step = base - level
set ron = "$&ron"
set fb_level = "$&v_fb"
set step_1 = "$&step"

* 100 pe, the top of the range
echo "preamp_gain: GAIN = 1, 100 pe"
alterparam npe = 100
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran base avg out_ref from=50n to=90n
meas tran level find out_ref at=400n
meas tran out_low min out_ref
let step = (base - level) / 100
let swing = out_low - base
set step_100 = "$&step"
set swing_100 = "$&swing"

* same 1 pe event with the switch open
echo "preamp_gain: GAIN = 0, 1 pe"
alterparam gain_state = 0
alterparam npe = 1
reset
tran 0.05n 500n 0 0.05n
let out_ref = v(out) - v(vref_csa)
meas tran base avg out_ref from=50n to=90n
meas tran level find out_ref at=400n
let cg_ref = v(xpreamp.cg) - v(out)
meas tran cg_offset avg cg_ref from=50n to=90n
let step = base - level
set step_0 = "$&step"
set cg_offset = "$&cg_offset"

* figures
let ron_ohm = $ron
let fb_level_v = $fb_level
let step_mv_pe = ($step_1) * 1e3
let step_100pe_mv_pe = ($step_100) * 1e3
let lin_err_100_pct = ($step_100 / $step_1 - 1) * 100
let swing_100_v = $swing_100
let step_gain0_mv_pe = ($step_0) * 1e3
let gain_ratio = $step_1 / $step_0
let cg_offset_mv = ($cg_offset) * 1e3
print ron_ohm fb_level_v step_mv_pe step_100pe_mv_pe lin_err_100_pct swing_100_v step_gain0_mv_pe gain_ratio cg_offset_mv
.endc

.end
