linearity: held peak from 1 to 50 pe at the 50 ns setting
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out)
foreach charge 0 1 2 5 10 20 30 40 50
  alterparam npe=$charge
  reset
  tran 0.5n 900n
  let held = -1
  meas tran held find v(out) at=880n
  echo "held_pe{$charge} = $&held"
end
.endc
.end
