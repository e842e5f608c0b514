gain: held amplitude per pe in both GAIN states, 50 ns setting
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=10
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out)

* 50-pe range, 10 pe
tran 0.5n 900n
meas tran held find v(out) at=880n
set held_low = "$&held"
alterparam npe=0
reset
tran 0.5n 900n
meas tran pedestal find v(out) at=880n
let gain0_mv_pe = ($held_low - pedestal)/10*1000
echo "gain0_mv_pe = $&gain0_mv_pe"
set gain_low = "$&gain0_mv_pe"

* 100-pe range, 20 pe
alterparam gain_level=1
alterparam npe=20
reset
tran 0.5n 900n
meas tran held find v(out) at=880n
set held_high = "$&held"
alterparam npe=0
reset
tran 0.5n 900n
meas tran pedestal find v(out) at=880n
let gain1_mv_pe = ($held_high - pedestal)/20*1000
echo "gain1_mv_pe = $&gain1_mv_pe"
let range_ratio = $gain_low/gain1_mv_pe
echo "range_ratio = $&range_ratio"
.endc
.end
