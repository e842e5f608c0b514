servo_tail: csa_out after one event, while the servo takes back what its leak added
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters: the event is spread over 20 ns, so a long run needs no fine step
.param code=2 gain_level=0 npe=0 charge_pe=10
.param t_release=300n tq=2u t_hold=1m

* slow event of charge_pe, beside the SiPM's own source
Islow cath sipm PWL(0 0 2u 0 2.001u {charge_pe*8u} 2.02u {charge_pe*8u} 2.021u 0)

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
save v(xdut.csa_out) v(xdut.servo_gate)
foreach charge 10 50
  alterparam charge_pe=$charge
  reset
  tran 2n 150u 0 20n
  meas tran base find v(xdut.csa_out) at=1.9u
  meas tran top max v(xdut.csa_out) from=10u to=150u
  meas tran at50 find v(xdut.csa_out) at=52u
  meas tran at100 find v(xdut.csa_out) at=102u
  let tail_mv = (top - base) * 1000
  let tail50_mv = (at50 - base) * 1000
  let tail100_mv = (at100 - base) * 1000
  echo "tail_pe{$charge}_mv = $&tail_mv"
  echo "tail_pe{$charge}_50us_mv = $&tail50_mv"
  echo "tail_pe{$charge}_100us_mv = $&tail100_mv"
end
.endc
.end
