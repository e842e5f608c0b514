model_channel: held amplitude of a 25-pe event at the 50 ns setting
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CHANNEL_TOP
.include $ROOT/sim/force.spice

* parameters
.param code=2 gain_level=0 npe=25
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.sh_out)

* Hold the step to 0.1 ns. The SiPM's EXP sources set no breakpoints, and with the
* default step the 1 ns pulse lost 0.9% of its charge at tt.
tran 0.1n 900n 0 0.1n
meas tran held find v(out) at=880n
set held_value = "$&held"
let sh = v(xdut.sh_out)
let output = v(out)
linearize sh output
wrdata channel_event.txt sh output
alterparam npe=0
reset
tran 0.1n 900n 0 0.1n
meas tran pedestal find v(out) at=880n
echo "held = $held_value"
echo "pedestal = $&pedestal"
.endc
.end
