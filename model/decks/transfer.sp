model_transfer: every node of the chain for events of 1 to 50 pe at the 50 ns setting
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CHANNEL_TOP
.include $ROOT/sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.csa_out) v(xdut.x) v(xdut.fvf_out) v(xdut.sh_out)

* the linearity row's charges and a run with none, each on the same time grid
foreach charge 0 1 2 5 10 20 30 40 50
  alterparam npe=$charge
  reset
  tran 0.5n 900n
  let csa = v(xdut.csa_out)
  let x = v(xdut.x)
  let fvf = v(xdut.fvf_out)
  let sh = v(xdut.sh_out)
  let output = v(out)
  linearize csa x fvf sh output
  wrdata transfer_pe{$charge}.txt csa x fvf sh output
end
.endc
.end
