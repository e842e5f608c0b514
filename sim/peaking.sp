peaking: peaking time of a 10-pe event at every code
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=1 gain_level=0 npe=10
.param t_release=200n tq=400n t_hold=10u

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.sh_out)
foreach setting 1 2 3 4 5 6 7
  alterparam code=$setting
  reset
  tran 0.5n 1.4u
  let sh = v(xdut.sh_out)
  linearize sh
  wrdata sh_code{$setting}.txt sh
end
.endc
.end
