droop: a held 50-pe value 2 us after hold
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=50
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out)
tran 1n 2.82u
meas tran held find v(out) at=820n
meas tran later find v(out) at=2.82u
set held_value = "$&held"
set later_value = "$&later"
alterparam npe=0
reset
tran 1n 900n
meas tran pedestal find v(out) at=820n
let droop_pct = abs($held_value - $later_value)/($held_value - pedestal)*100
echo "held = $held_value"
echo "pedestal = $&pedestal"
echo "droop_pct = $&droop_pct"
.endc
.end
