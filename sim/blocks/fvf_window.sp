fvf input window
* include
.include $ROOT/build/netlist/fvf.spice

* force
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vin in 0 dc 1.0

* dut
xfvf in out drain drain ib vdd 0 fvf

* control
.control
set num_threads=1
dc vin 0.3 1.7 5m
let gain = deriv(v(out))
meas dc gain_peak max gain
let edge = 0.95*gain_peak
meas dc window_low_v find v(in) when gain=edge cross=1
meas dc window_high_v find v(in) when gain=edge cross=last
meas dc out_at_1v find v(out) at=1.0
print gain_peak window_low_v window_high_v out_at_1v
.endc
.end
