tail: sh_out after the pulse, 50 pe at codes 1, 2 and 7, 100 pe at code 7 in the 100-pe range
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters (idc is the DC input current)
.param code=1 gain_level=0 npe=50 idc=0
.param t_release=200n tq=400n t_hold=50u

* DC current beside the SiPM, in the signal's direction
Idc cath sipm dc {idc}

* Place breakpoints every 0.1 ns for 20 ns and every 1 ns for 1.6 us from
* the event, so that a 20 ns maximum step cannot miss the 2 ns charge pulse.
Vcharge charge_mark 0 pulse(0 1 {tq} 0.1n 0.1n 0.1n 0.4n 50)
Rcharge charge_mark 0 1k
Vmark mark 0 pulse(0 1 {tq} 1n 1n 1n 4n 400)
Rmark mark 0 1k

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.sh_out)

* 50 pe in the 50-pe range
foreach setting 1 2 7
  alterparam code=$setting
  reset
  tran 1n 5.5u 0 20n
  let sh = v(xdut.sh_out)
  linearize sh
  wrdata tail_code{$setting}.txt sh
end

* 100 pe in the 100-pe range
alterparam code=7
alterparam gain_level=1
alterparam npe=100
reset
tran 1n 5.5u 0 20n
let sh = v(xdut.sh_out)
linearize sh
wrdata tail_gain1.txt sh

* 50 pe with 2 uA of DC input current
alterparam gain_level=0
alterparam npe=50
alterparam idc=2u
reset
tran 1n 5.5u 0 20n
let sh = v(xdut.sh_out)
linearize sh
wrdata tail_dc.txt sh
.endc
.end
