preamp loop gain at the inm, fb break

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* parameters
.param gain_state=0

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

* sipm, no pulse
Cd sipm 0 320p
Rs sipm fb 50

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* loop break, voltage and current injection
Vi inm fb dc 0 ac 1
Ii 0 inm dc 0 ac 0

* dut
xpreamp fb inm out vref_in gain ib_pre vdd 0 diode diode preamp
xservo out vref_csa fb servo_gate servo_hold ib_srv vdd 0 servo

* servo closed at DC and its gate held for AC, so that the break at inm
* does not also cross the servo's path from out to fb
Lservo servo_gate servo_hold 1g
Cservo servo_gate 0 1

* probe
.save v(inm) v(fb) i(vi)

.control
set num_threads=1
echo "preamp_loop: GAIN = 0, voltage injection"
ac dec 50 1k 3g
let tv = -v(fb) / v(inm)

echo "preamp_loop: GAIN = 0, current injection"
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 1k 3g
let ti = i(vi) / (1 - i(vi))

* combine both injections
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t) * 180 / pi
meas ac f_cross when t_db = 0 fall = 1
meas ac phase_cross find t_deg at = f_cross
meas ac t_low_db find t_db at = 1k
let f_above = 2 * f_cross
meas ac t_above_db max t_db from = $&f_above to = 3g
let pm_csa_deg = 180 + phase_cross
let f_cross_mhz = f_cross / 1e6
set pm_0 = "$&pm_csa_deg"
set f_0 = "$&f_cross_mhz"
set low_0 = "$&t_low_db"
set above_0 = "$&t_above_db"

* same loop with the second capacitor switched in
echo "preamp_loop: GAIN = 1, voltage injection"
alterparam gain_state = 1
reset
alter vi acmag = 1
alter ii acmag = 0
ac dec 50 1k 3g
let tv = -v(fb) / v(inm)

echo "preamp_loop: GAIN = 1, current injection"
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 1k 3g
let ti = i(vi) / (1 - i(vi))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t) * 180 / pi
meas ac f_cross when t_db = 0 fall = 1
meas ac phase_cross find t_deg at = f_cross
let f_above = 2 * f_cross
meas ac t_above_db max t_db from = $&f_above to = 3g

let pm_csa_gain1_deg = 180 + phase_cross
let f_cross_gain1_mhz = f_cross / 1e6
let t_above_gain1_db = t_above_db
let pm_csa_deg = $pm_0
let f_cross_mhz = $f_0
let t_low_db = $low_0
let t_above_db = $above_0
print pm_csa_deg f_cross_mhz t_low_db t_above_db pm_csa_gain1_deg f_cross_gain1_mhz t_above_gain1_db
.endc

.end
