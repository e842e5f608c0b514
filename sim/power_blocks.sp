power_blocks: idle supply current of every block from a transient
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=0
.param t_release=100n tq=1u t_hold=10u

* the channel's blocks, each on its own supply meter
Vmeter_bias vdd vdd_bias 0
Vmeter_preamp vdd vdd_preamp 0
Vmeter_servo vdd vdd_servo 0
Vmeter_integrator vdd vdd_integrator 0
Vmeter_fvf vdd vdd_fvf 0
Vmeter_bandpass vdd vdd_bandpass 0
Vmeter_blh vdd vdd_blh 0
Vmeter_peak_det vdd vdd_peak_det 0
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd_bias 0 bias
xpreamp in in csa_out vref_in gain ib_pre vdd_preamp 0 diode diode preamp
xservo csa_out vref_csa in servo_gate servo_gate ib_srv vdd_servo 0 servo
xintegrator csa_out x tau0 tau1 tau2 vdd_integrator 0 integrator
xfvf x fvf_out fvf_drain fvf_drain ib_fvf vdd_fvf 0 fvf
xbandpass fvf_out vsum vsum sh_out vcm_bp tau0 tau1 tau2 ib_bp vdd_bandpass 0 bandpass
xblh sh_out vcm_sh vcm_bp tau0 tau1 tau2 ib_blh vdd_blh 0 blh
xpeak_det sh_out out hold reset ib_pd out vdd_peak_det 0 peak_det

* control
.control
set num_threads=1
save v(vdd) i(vdd) i(vmeter_bias) i(vmeter_preamp) i(vmeter_servo) i(vmeter_integrator) i(vmeter_fvf) i(vmeter_bandpass) i(vmeter_blh) i(vmeter_peak_det)
tran 1n 1u
meas tran total avg i(vdd) from=500n to=1u
meas tran supply avg v(vdd) from=500n to=1u
let power_mw = -total*supply*1000
echo "total_mw = $&power_mw"
foreach block bias preamp servo integrator fvf bandpass blh peak_det
  meas tran current avg i(vmeter_$block) from=500n to=1u
  let block_mw = current*supply*1000
  echo "{$block}_mw = $&block_mw"
end
* IBIAS comes from the bench's source on vdd, outside the blocks
let ibias_mw = 10e-6*supply*1000
echo "ibias_pin_mw = $&ibias_mw"
.endc
.end
