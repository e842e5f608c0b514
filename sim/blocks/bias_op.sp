bias outputs at one corner
* include
.include $ROOT/build/netlist/bias.spice

* force
Vdd vdd 0 {vdd}
Iin vdd ibias dc 10u
Vpre ib_pre 0 dc 0.7
Vfvf ib_fvf 0 dc 0.7
Vbp ib_bp 0 dc 0.7
Vpd ib_pd 0 dc 0.7
Vsrv ib_srv 0 dc 0.7

* dut
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd 0 bias

* control
.control
set num_threads=1
tran 10n 20u
meas tran vref_csa_v find v(vref_csa) at=20u
meas tran vref_in_v find v(vref_in) at=20u
meas tran vcm_sh_v find v(vcm_sh) at=20u
meas tran ib_pre_ua find i(vpre) at=20u
meas tran ib_bp_ua find i(vbp) at=20u
meas tran ib_srv_a find i(vsrv) at=20u
meas tran supply_ua find i(vdd) at=20u
let ib_pre = ib_pre_ua*1e6
let supply = -supply_ua*1e6
echo "ib_out_ua = $&ib_pre"
let ib_srv = ib_srv_a*1e6
echo "ib_srv_ua = $&ib_srv"
echo "bias_supply_ua = $&supply"
let vref_step = (vref_csa_v - vref_in_v) * 1e3
echo "vref_step_mv = $&vref_step"
.endc
.end
