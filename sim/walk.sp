walk: peaking time at 1 and 50 pe, 50 ns setting
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=1
.param t_release=200n tq=400n t_hold=10u

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.sh_out)
foreach charge 1 50
  alterparam npe=$charge
  reset
  tran 0.25n 800n
  let sh = v(xdut.sh_out)
  linearize sh
  wrdata sh_pe{$charge}.txt sh
end
.endc
.end
