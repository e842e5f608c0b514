late: a 1-pe event after 100 us of waiting, against one after 200 ns
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=1
.param t_release=300n tq=100.3u t_hold=100.6u

* breakpoints through the charge pulse, which a long step would skip
Vmark mark 0 pwl(0 0 {tq} 0 {tq+0.5n} 0 {tq+1n} 0 {tq+2n} 0 {tq+3n} 0 {tq+4n} 0 {tq+6n} 0 {tq+8n} 0 {tq+12n} 0 {tq+20n} 0)
Rmark mark 0 1k

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out)

* wait 100 us, then the event
tran 10n 100.7u 0 20n
meas tran waited find v(out) at=100.29u
meas tran late find v(out) at=100.68u
set waited_value = "$&waited"
set late_value = "$&late"

* same wait with no event
alterparam npe=0
reset
tran 10n 100.7u 0 20n
meas tran late_pedestal find v(out) at=100.68u
set late_pedestal_value = "$&late_pedestal"

* the event 200 ns after reset
alterparam npe=1
alterparam tq=500n
alterparam t_hold=800n
reset
tran 0.5n 900n
meas tran early find v(out) at=880n
set early_value = "$&early"
alterparam npe=0
reset
tran 0.5n 900n
meas tran early_pedestal find v(out) at=880n

let late_mv = ($late_value - $late_pedestal_value)*1000
let early_mv = ($early_value - early_pedestal)*1000
let error_mv = abs(late_mv - early_mv)
let drift_mv = ($waited_value - early_pedestal)*1000
echo "late_mv = $&late_mv"
echo "early_mv = $&early_mv"
echo "drift_mv = $&drift_mv"
echo "error_mv = $&error_mv"
.endc
.end
