bandpass step response

* include
.include $ROOT/build/netlist/bandpass.spice

* parameters
.param vin0=1.0 vcm0=0.25 tstep=300n

* force
Vdd vdd 0 {vdd}
Vcm vcms 0 {vcm0}
Iiba vdd iba dc 10u
Iibb vdd ibb dc 10u
Iibc vdd ibc dc 10u
Iibd vdd ibd dc 10u
Iibe vdd ibe dc 10u
Vtau0 tau0s 0 0
Rtau0 tau0s tau0 1k
Vtau1 tau1s 0 {vdd}
Rtau1 tau1s tau1 1k
Vtau2 tau2s 0 0
Rtau2 tau2s tau2 1k
Vhigh highs 0 {vdd}
Rhigh0 highs high0 1k
Rhigh1 highs high1 1k
Rhigh2 highs high2 1k
Rlow1 0 low1 1k
Rlow2 0 low2 1k

* small, large and positive steps
Vina insa 0 pwl 0 {vin0} {tstep} {vin0} {tstep+1n} {vin0-0.01}
Vinb insb 0 pwl 0 {vin0} {tstep} {vin0} {tstep+1n} {vin0-0.25}
Vinc insc 0 pwl 0 {vin0} {tstep} {vin0} {tstep+1n} {vin0+0.025}
Vind insd 0 pwl 0 {vin0} {tstep} {vin0} {tstep+1n} {vin0-0.01}
Vine inse 0 pwl 0 {vin0} {tstep} {vin0} {tstep+1n} {vin0-0.01}
Rina insa ina 50
Rinb insb inb 50
Rinc insc inc 50
Rind insd ind 50
Rine inse ine 50
Rcma vcms vcma 20k
Rcmb vcms vcmb 20k
Rcmc vcms vcmc 20k
Rcmd vcms vcmd 20k
Rcme vcms vcme 20k
Cpda outa 0 0.2p
Cpdb outb 0 0.2p
Cpdc outc 0 0.2p
Cpdd outd 0 0.2p
Cpde oute 0 0.2p

* dut
Xsmall ina vsuma vsuma outa vcma tau0 tau1 tau2 iba vdd 0 bandpass
Xlarge inb vsumb vsumb outb vcmb tau0 tau1 tau2 ibb vdd 0 bandpass
Xpositive inc vsumc vsumc outc vcmc tau0 tau1 tau2 ibc vdd 0 bandpass
Xcode1 ind vsumd vsumd outd vcmd high0 low1 low2 ibd vdd 0 bandpass
Xcode7 ine vsume vsume oute vcme high0 high1 high2 ibe vdd 0 bandpass

* probe
.save v(outa) v(outb) v(outc) v(outd) v(oute)

* control
.control
set num_threads=1
echo "bandpass_step: five steps, three at code 2 and one each at codes 1 and 7"
tran 0.2n 2u

* baselines just before the step
meas tran base_a find v(outa) at=290n
meas tran base_b find v(outb) at=290n
meas tran base_c find v(outc) at=290n
meas tran base_d find v(outd) at=290n
meas tran base_e find v(oute) at=290n

* peaks and their times
meas tran top_a max v(outa) from=300n to=1.5u
meas tran top_b max v(outb) from=300n to=1.5u
meas tran low_c min v(outc) from=300n to=1.5u
meas tran at_a max_at v(outa) from=300n to=1.5u
meas tran at_b max_at v(outb) from=300n to=1.5u
meas tran at_c min_at v(outc) from=300n to=1.5u
meas tran top_d max v(outd) from=300n to=2u
meas tran top_e max v(oute) from=300n to=2u
meas tran at_d max_at v(outd) from=300n to=2u
meas tran at_e max_at v(oute) from=300n to=2u
meas tran low_e min v(oute) from=300n to=2u

* report
let peak_small = 1000*(top_a - base_a)
let peak_large = 1000*(top_b - base_b)
let dip_positive = 1000*(base_c - low_c)
let tpk_small = (at_a - 300n)/1n
let tpk_large = (at_b - 300n)/1n
let gain_small = peak_small/10
let gain_large = peak_large/250
let gain_positive = dip_positive/25
let linearity = gain_large/gain_small
echo "step_baseline_v = $&base_a"
echo "step_10mv_peak_mv = $&peak_small"
echo "step_10mv_tpk_ns = $&tpk_small"
echo "step_250mv_peak_mv = $&peak_large"
echo "step_250mv_tpk_ns = $&tpk_large"
echo "step_gain_10mv_vv = $&gain_small"
echo "step_gain_250mv_vv = $&gain_large"
echo "step_linearity_ratio = $&linearity"
echo "swing_out_max_v = $&top_b"
echo "swing_out_min_v = $&low_c"
echo "swing_gain_low_vv = $&gain_positive"

* codes 1 and 7, 10 mV down
let peak_code1 = 1000*(top_d - base_d)
let peak_code7 = 1000*(top_e - base_e)
let tpk_code1 = (at_d - 300n)/1n
let tpk_code7 = (at_e - 300n)/1n
let under_code7 = 1000*(base_e - low_e)
echo "step_code1_peak_mv = $&peak_code1"
echo "step_code1_tpk_ns = $&tpk_code1"
echo "step_code7_peak_mv = $&peak_code7"
echo "step_code7_tpk_ns = $&tpk_code7"
echo "step_code7_undershoot_mv = $&under_code7"
.endc

.end
