events: held amplitude and peaking time of a few event sizes at the 50 ns setting
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=200n tq=400n t_hold=700n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.sh_out)
foreach charge 0 1 10 50
  alterparam npe=$charge
  reset
  tran 0.5n 800n
  let held = -1
  meas tran held find v(out) at=780n
  echo "held_pe{$charge} = $&held"
  let sh = v(xdut.sh_out)
  linearize sh
  wrdata sh_pe{$charge}.txt sh
end
.endc
.end
