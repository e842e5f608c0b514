servo: loop gain of the baseline servo with and without a DC input current
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters (idc is the DC input current)
.param code=2 gain_level=0 npe=0 idc=2u
.param t_release=0 tq=1 t_hold=1

* DC current beside the SiPM, in the signal's direction
Idc cath sipm dc {idc}

* dut, every other loop closed at its port pair
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 inm fvf_gate fvf_drain vn vsum fbn servo_gate servo_hold
+ recycle_gate recycle_drain blh_gate blh_hold noonshaper_loops
Vcsa inm in 0
Vfvf fvf_gate fvf_drain 0
Vbp vn vsum 0
Vpd fbn out 0
Vrep recycle_gate recycle_drain 0
Vblh blh_gate blh_hold 0

* probes at the servo's break, sink gate side first
Vservo servo_gate servo_hold dc 0 ac 0
Iservo 0 servo_gate dc 0 ac 0

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 2 uA and none, in both ranges
foreach current 2u 0
  foreach range 0 1
    alterparam idc=$current
    alterparam gain_level=$range
    reset
    alter vservo acmag=1
    ac dec 20 10 10meg
    wrdata v_servo_{$current}_gain{$range}.txt v(servo_gate) v(servo_hold)
    alter vservo acmag=0
    alter iservo acmag=1
    ac dec 20 10 10meg
    wrdata i_servo_{$current}_gain{$range}.txt i(vservo)
    alter iservo acmag=0
  end
end
.endc
.end
