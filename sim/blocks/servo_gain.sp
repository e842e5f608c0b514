servo gains and pull-back against the sense offset

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/servo.spice

* force
Vdd vdd 0 {vdd}
Iib_servo vdd ib_srv dc 10u

* vref_csa from the bias block, its current outputs held at 0.7 V
Ibias vdd ibias dc 10u
Vbias_pre bias_pre 0 0.7
Vbias_fvf bias_fvf 0 0.7
Vbias_bp bias_bp 0 0.7
Vbias_pd bias_pd 0 0.7
Vbias_srv bias_srv 0 0.7
xbias ibias bias_pre bias_fvf bias_bp bias_pd vref_csa vref_in vcm_sh bias_srv ib_blh vdd 0 bias

* loop open, sense offset from vref_csa, hold and sink held near their idle levels
Voffset sense vref_csa dc 0
Vhold hold 0 1.1
Vsink sink 0 0.6

* dut
xservo sense vref_csa sink hold hold ib_srv vdd 0 servo

* probe
.save v(xservo.va) v(xservo.vb) v(xservo.fa) v(xservo.fb)
.save @m.xservo.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xservo.xmb7.msky130_fd_pr__nfet_01v8[id]
.save @m.xservo.xmb6.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
echo "servo_gain: sense swept from 100 mV below to 80 mV above vref_csa"
dc voffset -100m 80m 0.1m

* pull-back and leak, nA
let pull = @m.xservo.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let leak = @m.xservo.xmb7.msky130_fd_pr__nfet_01v8[id] * 1e9
let tail = @m.xservo.xmb6.msky130_fd_pr__nfet_01v8[id] * 1e9
let net = pull - leak

* rest point, where the pull-back equals the leak
meas dc rest when net=0 cross=1
meas dc leak_rest find leak at=$&rest
meas dc tail_top find tail at=80m
let tail_90 = 0.9 * tail_top
meas dc full when pull=$&tail_90 cross=1

* pull-back left 10 mV below the rest point, and at the bottom of the sweep
let below = rest - 10m
meas dc pull_below find pull at=$&below
meas dc pull_floor find pull at=-100m

* stage gains at the rest point
let first = deriv(v(xservo.va) - v(xservo.vb))
let second = deriv(v(xservo.fa) - v(xservo.fb))
meas dc first_gain find first at=$&rest
meas dc follower_gain find second at=$&rest

* figures
let rest_mv = rest * 1e3
let full_mv = full * 1e3
let pull_below_pct = pull_below / leak_rest * 100
let floor_na = pull_floor
let first_gain_abs = abs(first_gain)
let follower_ratio = follower_gain / first_gain
let tail2_na = tail_top
print rest_mv full_mv pull_below_pct floor_na first_gain_abs follower_ratio tail2_na
.endc

.end
