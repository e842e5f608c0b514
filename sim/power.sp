power: idle power from a transient
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=100n tq=1u t_hold=10u

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 1u
meas tran supply_current avg i(vdd) from=500n to=1u
meas tran supply_voltage avg v(vdd) from=500n to=1u
let power_mw = -supply_current*supply_voltage*1000
echo "supply_current_a = $&supply_current"
echo "power_mw = $&power_mw"
.endc
.end
