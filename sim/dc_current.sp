dc_current: held peak from 1 to 50 pe at the 50 ns setting with a DC input current
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters (idc is the DC input current)
.param code=2 gain_level=0 npe=0 idc=2u
.param t_release=300n tq=500n t_hold=800n

* add the DC current beside the SiPM, in the signal's direction
Idc cath sipm dc {idc}

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out) v(xdut.csa_out) v(xdut.fvf_out) v(xdut.sh_out)
foreach charge 0 1 2 5 10 20 30 40 50
  alterparam npe=$charge
  reset
  tran 0.5n 900n
  let held = -1
  meas tran held find v(out) at=880n
  echo "held_pe{$charge} = $&held"
end

* read the operating point before the last event
let csa_out_v = -1
let fvf_out_v = -1
let sh_out_v = -1
meas tran csa_out_v find v(xdut.csa_out) at=480n
meas tran fvf_out_v find v(xdut.fvf_out) at=480n
meas tran sh_out_v find v(xdut.sh_out) at=480n
echo "csa_out_v = $&csa_out_v"
echo "fvf_out_v = $&fvf_out_v"
echo "sh_out_v = $&sh_out_v"
.endc
.end
