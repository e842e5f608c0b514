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
save v(out) v(xdut.vcm_sh) @m.xdut.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 900n
meas tran held find v(out) at=880n
set held_value = "$&held"

* idle folded branch currents of the preamplifier before the event, the smaller of the two
meas tran branch_mir avg @m.xdut.xpreamp.xm5.msky130_fd_pr__pfet_01v8[id] from=300n to=490n
meas tran branch_out avg @m.xdut.xpreamp.xm6.msky130_fd_pr__pfet_01v8[id] from=300n to=490n
let ibranch = min(abs(branch_mir), abs(branch_out)) * 1e6
set ibranch_value = "$&ibranch"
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
echo "ibranch_ua = $ibranch_value"
.endc
.end
