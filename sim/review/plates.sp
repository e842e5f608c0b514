plates: C1 bank plate voltages through a 50-pe event at the 50 ns setting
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
save v(xdut.xintegrator.plate0) v(xdut.xintegrator.plate1) v(xdut.xintegrator.plate2) v(xdut.x)
tran 0.5n 900n
meas tran plate0_min_v min v(xdut.xintegrator.plate0) from=400n to=900n
meas tran plate0_max_v max v(xdut.xintegrator.plate0) from=400n to=900n
meas tran plate2_min_v min v(xdut.xintegrator.plate2) from=400n to=900n
meas tran plate2_max_v max v(xdut.xintegrator.plate2) from=400n to=900n
meas tran plate1_max_v max v(xdut.xintegrator.plate1) from=400n to=900n
meas tran x_min_v min v(xdut.x) from=400n to=900n
.endc
.end
