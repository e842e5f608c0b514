model_ac: block responses of the channel in place, every code
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CHANNEL_TOP
.include $ROOT/sim/force.spice

* parameters
.param code=1 gain_level=0 npe=0
.param t_release=300n tq=500n t_hold=800n

* test current beside the SiPM's own: AC, then a slow ramp for the headroom
Itest cath sense dc 0 ac 1 PWL(0 0 10u -6u 20u -6u 140u 6u)
Vsense sense sipm 0

* dut, every loop closed
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 inm fvf_gate fvf_drain vn vsum fbn servo_gate servo_hold
+ recycle_gate recycle_drain blh_gate blh_hold noonshaper_loops
Vcsa inm in 0
Vfvf fvf_gate fvf_drain 0
Vbp vn vsum 0
Vpd fbn out 0
Vrep recycle_gate recycle_drain 0

* The servo is closed at DC and its gate held for AC and for the slow ramp, so that
* these runs see the preamplifier alone. The servo's own deck gives its figures.
Lservo servo_gate servo_hold 1g
Cservo servo_gate 0 1

* The baseline holder is closed at DC and its output held for AC, so that these
* runs see the shaper's own transfer, with its DC path through Rpz.
Lblh blh_gate blh_hold 1g
Cblh blh_gate 0 1

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.csa_out) v(xdut.fvf_out) v(xdut.sh_out) v(xdut.vcm_sh) i(vsense) v(servo_hold) v(in)

* baselines
op
let vcm_v = v(xdut.vcm_sh)
let shaper_v = v(xdut.sh_out)
let csa_v = v(xdut.csa_out)
let fvf_v = v(xdut.fvf_out)
let hold_v = v(servo_hold)
let in_v = v(in)
echo "vcm_v = $&vcm_v"
echo "shaper_baseline_v = $&shaper_v"
echo "csa_baseline_v = $&csa_v"
echo "fvf_baseline_v = $&fvf_v"
echo "servo_hold_v = $&hold_v"
echo "in_v = $&in_v"

* Block ratios at every code, from 100 Hz so that the band-pass fits hold the DC gain
* that Rpz gives the stage, far below its zero near 35 kHz.
foreach setting 1 2 3 4 5 6 7
  alterparam code=$setting
  reset
  ac dec 20 100 300meg
  let preamp = v(xdut.csa_out)
  let integrator = v(xdut.fvf_out)/v(xdut.csa_out)
  let bandpass = v(xdut.sh_out)/v(xdut.fvf_out)
  wrdata ac_code{$setting}.txt preamp integrator bandpass
end

* preamplifier at GAIN = 1
alterparam code=2
alterparam gain_level=1
reset
ac dec 20 100 300meg
let preamp = v(xdut.csa_out)
wrdata ac_gain1.txt preamp

* follower headroom: a ramp of 0.1 uA/us, slow against the 4.5 us decay, so the
* preamplifier output lags the current by only about 0.45 uA
alterparam gain_level=0
reset
tran 50n 140u 20u 100n
let current = i(vsense)
let fvf = v(xdut.fvf_out)
wrdata ramp_fvf.txt current fvf
.endc
.end
