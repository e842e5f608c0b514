blh: loop gain of the baseline holder at codes 1, 2 and 7
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=1 gain_level=0 npe=0
.param t_release=0 tq=1 t_hold=1

* dut, every other loop closed at its port pair
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 inm fvf_gate fvf_drain vn vsum fbn servo_gate servo_hold
+ recycle_gate recycle_drain blh_gate blh_hold noonshaper_loops
Vcsa inm in 0
Vfvf fvf_gate fvf_drain 0
Vbp vn vsum 0
Vpd fbn out 0
Vrep recycle_gate recycle_drain 0
Vservo servo_gate servo_hold 0

* probes at the holder's break, band-pass side first
Vblh blh_gate blh_hold dc 0 ac 0
Iblh 0 blh_gate dc 0 ac 0

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach setting 1 2 7
  alterparam code=$setting
  reset
  alter vblh acmag=1
  ac dec 20 10 10meg
  wrdata v_blh_code{$setting}.txt v(blh_gate) v(blh_hold)
  alter vblh acmag=0
  alter iblh acmag=1
  ac dec 20 10 10meg
  wrdata i_blh_code{$setting}.txt i(vblh)
  alter iblh acmag=0
end
.endc
.end
