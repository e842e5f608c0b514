dark_train: 2 uA of dark current as 1-pe pulses, against the same current as DC
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters: the DC current flows until t_switch, then the pulse train carries it
.param code=2 gain_level=0 npe=50 idc=2u t_switch=1u
.param t_release=300n tq=500n t_hold=800n

* DC current beside the SiPM, in the signal's direction
Idc cath sipm dc {idc} pwl(0 {idc} {t_switch} {idc} {t_switch+1n} 0)

* 1-pe pulses from t_switch on: scripts/dark_train.tcl puts the path of its pulse train here
.include PULSES

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the 50-pe event with the DC current, before the switch
save v(out) v(xdut.csa_out) v(xdut.sh_out) v(xdut.servo_gate)
tran 0.5n 900n
meas tran csa_dc find v(xdut.csa_out) at=480n
meas tran sh_dc find v(xdut.sh_out) at=480n
meas tran gate_dc find v(xdut.servo_gate) at=480n
meas tran held_dc find v(out) at=880n
echo "csa_out_dc_v = $&csa_dc"
echo "sh_out_dc_v = $&sh_dc"
echo "servo_gate_dc_v = $&gate_dc"
echo "held_dc_v = $&held_dc"
rusage time

* its pedestal
alterparam npe=0
reset
tran 0.5n 900n
meas tran pedestal_dc find v(out) at=880n
echo "pedestal_dc_v = $&pedestal_dc"
rusage time

* the same event after 300 us of the pulse train, detector sequence as above.
* The 1 ns step limit keeps three points on every 3 ns pulse.
alterparam npe=50
alterparam tq=301u
alterparam t_release=300.8u
alterparam t_hold=301.3u
reset
tran 1n 301.4u 0 1n
meas tran held_train find v(out) at=301.38u
echo "held_train_v = $&held_train"
echo "event_time_us = 301"
let csa = v(xdut.csa_out)
let gate = v(xdut.servo_gate)
let sh = v(xdut.sh_out)
let held = v(out)
wrdata dark.txt csa gate sh held
rusage time
.endc
.end
