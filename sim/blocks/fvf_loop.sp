fvf loop gain
* include
.include $ROOT/build/netlist/fvf.spice

* force
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vx xsrc 0 dc 1.1
XR1 xsrc in 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 in 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* load: R2 and the C2 bank at code 7 into the virtual ground
XR2 out mid 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC2 mid 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49
Cw out 0 0.1p

* dut
xfvf in out drain gate ib vdd 0 fvf
Vi gate drain dc 0 ac 1
Ii 0 gate dc 0 ac 0

* control
.control
set num_threads=1
ac dec 40 1k 10g
let tv = -v(drain)/v(gate)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 10g
let ti = ac2.i(vi)/(1 - ac2.i(vi))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac crossing_hz when mag=1 fall=1
meas ac phase_at_crossing find ph when mag=1 fall=1
let pm_fvf_deg = 180 + phase_at_crossing
let dc_gain = mag[0]
print dc_gain crossing_hz pm_fvf_deg
.endc
.end
