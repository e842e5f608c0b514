gain1: held peak from 2 to 100 pe at the 50 ns setting, GAIN = 1
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=1 npe=0
.param t_release=200n tq=400n t_hold=700n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
* The linearity deck's timing moved 100 ns earlier, so the event falls at
* 400 ns, where figures.tcl takes the shaper baseline and peaking time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.sh_out)
foreach charge 0 2 5 10 20 40 60 80 100
  alterparam npe=$charge
  reset
  tran 0.25n 800n
  let held = -1
  meas tran held find v(out) at=780n
  echo "held_pe{$charge} = $&held"

  * keep sh_out of the two ends for the walk
  if $charge = 2 | $charge = 100
    let sh = v(xdut.sh_out)
    linearize sh
    wrdata sh_pe{$charge}.txt sh
  end
end
.endc
.end
