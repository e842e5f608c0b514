integrator time constant at every code
* include
.include $ROOT/build/netlist/integrator.spice

* parameters
.param code=1
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

* force
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 1.1 10n 1.1 10.1n 1.0)
Vtau0 tau0 0 {vdd*bit0}
Vtau1 tau1 0 {vdd*bit1}
Vtau2 tau2 0 {vdd*bit2}

* dut, loaded by the fvf gate
xint in out tau0 tau1 tau2 vdd 0 integrator
Cgate out 0 20f

* control
.control
set num_threads=1
save v(out)
foreach setting 1 2 3 4 5 6 7
  alterparam code=$setting
  reset
  tran 0.1n 1.5u
  meas tran settled find v(out) at=1.5u
  let level = settled + (1.1 - settled)*exp(-1)
  meas tran crossing when v(out)=level fall=1
  let tau_ns = (crossing - 10.05n)*1e9
  let tau_unit_ns = tau_ns/{$setting}
  echo "tau_code{$setting}_ns = $&tau_ns"
  echo "tau_unit_code{$setting}_ns = $&tau_unit_ns"
end
.endc
.end
