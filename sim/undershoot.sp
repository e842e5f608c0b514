undershoot: shaper output for 40 us after a 50-pe event at codes 1, 2 and 7
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=1 gain_level=0 npe=50
.param t_release=200n tq=400n t_hold=50u

* A 40 us run with a 20 ns maximum step would miss the 2 ns charge pulse, so
* these sources place breakpoints every 0.1 ns for 20 ns and every 1 ns for
* 1.6 us from the event (a pulse with no width places none). At tt this gave
* the peak within 0.02% of a 0.05 ns step, and the tail within 0.001 mV and
* the recovery within 0.01 us of a 1 ns step throughout.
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
foreach setting 1 2 7
  alterparam code=$setting
  reset
  tran 1n 40.4u 0 20n
  let sh = v(xdut.sh_out)
  linearize sh
  wrdata sh_code{$setting}.txt sh
end

* check the baseline with no event
alterparam npe=0
reset
tran 1n 40.4u 0 20n
let sh = v(xdut.sh_out)
linearize sh
wrdata sh_quiet.txt sh
.endc
.end
