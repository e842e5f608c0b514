model_swing: output swing of the band-pass stage
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* parameters
.param code=1 base=0.53
.param tau_bit0={code - 2*floor(code/2)}
.param tau_bit1={floor(code/2) - 2*floor(code/4)}
.param tau_bit2={floor(code/4)}

* bias, code and the peak detector load
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd 0 bias
Vtau0 tau0 0 {vdd*tau_bit0}
Vtau1 tau1 0 {vdd*tau_bit1}
Vtau2 tau2 0 {vdd*tau_bit2}
Vhold hold 0 0
Vreset reset 0 0
Cload out 0 2p
xpeak_det sh_out out hold reset ib_pd out vdd 0 peak_det

* follower output stepped down then up, 0.45 V each way
Vin src 0 PWL(0 {base} 1u {base} 1.005u {base-0.45} 3u {base-0.45} 3.005u {base+0.45})
Rsrc src fvf_out 100

* dut, its reference from the baseline holder as in the channel
xbandpass fvf_out vsum vsum sh_out vcm_bp tau0 tau1 tau2 ib_bp vdd 0 bandpass
xblh sh_out vcm_sh vcm_bp tau0 tau1 tau2 ib_blh vdd 0 blh

* control
.control
set num_threads=1
save v(sh_out)
tran 0.5n 5u
meas tran baseline find v(sh_out) at=0.9u
let excursion = v(sh_out) - baseline
meas tran shaper_high_v max excursion from=1u to=3u
meas tran shaper_low_v min excursion from=3u to=5u
echo "shaper_high_v = $&shaper_high_v"
echo "shaper_low_v = $&shaper_low_v"
.endc
.end
