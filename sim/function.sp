function: held amplitude of a 10-pe event at the 50 ns setting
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
save v(out) v(xdut.vcm_sh)
tran 0.5n 900n
meas tran held find v(out) at=880n
set held_value = "$&held"
alterparam npe=0
reset
tran 0.5n 900n
meas tran pedestal find v(out) at=880n
meas tran baseline find v(xdut.vcm_sh) at=880n
let gain_mv_pe = ($held_value - pedestal)/10*1000
let pedestal_offset_mv = (pedestal - baseline)*1000
echo "held = $held_value"
echo "pedestal = $&pedestal"
echo "gain_mv_pe = $&gain_mv_pe"
echo "pedestal_offset_mv = $&pedestal_offset_mv"
.endc
.end
