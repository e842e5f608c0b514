pedestal: OUT with no event at codes 1, 2 and 7, against vcm_sh
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=1 gain_level=0 npe=0
.param t_release=300n tq=500n t_hold=800n

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(out) v(xdut.vcm_sh) v(xdut.sh_out)
foreach setting 1 2 7
  alterparam code=$setting
  reset
  tran 0.5n 900n
  let pedestal = -1
  let reference = -1
  let baseline = -1
  meas tran pedestal find v(out) at=880n
  meas tran reference find v(xdut.vcm_sh) at=880n
  meas tran baseline find v(xdut.sh_out) at=880n
  let offset_mv = (pedestal - reference) * 1000
  let sh_offset_mv = (baseline - reference) * 1000
  echo "pedestal_code{$setting}_mv = $&offset_mv"
  echo "sh_out_code{$setting}_mv = $&sh_offset_mv"
end
.endc
.end
