bandpass loop gain at every code, driven by the fvf, loaded by the peak detector, baseline held

* include
.include $ROOT/build/netlist/bandpass.spice
.include $ROOT/build/netlist/fvf.spice
.include $ROOT/build/netlist/peak_det.spice
.include $ROOT/build/netlist/blh.spice

* parameters
.param code=1 vx0=1.1 vcm0=0.25
.param tau_bit0={code - 2*floor(code/2)}
.param tau_bit1={floor(code/2) - 2*floor(code/4)}
.param tau_bit2={floor(code/4)}

* force
Vdd vdd 0 {vdd}
Vx xs 0 {vx0}
Rx xs x 21k
Cx x 0 1p
Vcm vcms 0 {vcm0}
Rcm vcms vcm 20k
Ifvf vdd ib_fvf dc 10u
Ibp vdd ib_bp dc 10u
Ipd vdd ib_pd dc 10u
Iblh vdd ib_blh dc 2u
Vtau0 tau0s 0 {vdd*tau_bit0}
Vtau1 tau1s 0 {vdd*tau_bit1}
Vtau2 tau2s 0 {vdd*tau_bit2}
Rtau0 tau0s tau0 1k
Rtau1 tau1s tau1 1k
Rtau2 tau2s tau2 1k
Cload out 0 2p

* loop break at (vn, vsum), amplifier side first
Vi vn vsum dc 0 ac 0
Ii 0 vn dc 0 ac 0

* dut between its own neighbours
xfvf x fvf_out fvf_drain fvf_drain ib_fvf vdd 0 fvf
xdut fvf_out vsum vn sh_out vcm_bp tau0 tau1 tau2 ib_bp vdd 0 bandpass
xblh sh_out vcm blh_hold tau0 tau1 tau2 ib_blh vdd 0 blh

* The holder sets vcm_bp at DC only, so that the break sees the stage's own loop
Lblh blh_hold vcm_bp 1g
Cblh vcm_bp 0 1
xpd sh_out out 0 0 ib_pd out vdd 0 peak_det

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach setting 1 2 3 4 5 6 7
  alterparam code=$setting
  reset
  alter vi acmag=1
  ac dec 20 100 10g
  wrdata v_code{$setting}.txt v(vn) v(vsum)
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 100 10g
  wrdata i_code{$setting}.txt i(vi)
end
.endc
.end
