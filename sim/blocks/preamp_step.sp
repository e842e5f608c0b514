preamp charge step and output range

* include
.include $ROOT/build/netlist/preamp.spice

* options
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

* parameters
.param npe=1 tq=100n

* force
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vgain gain_src 0 0
Rgain gain_src gain 1k

* vref level of the corner, behind the bias block's 20 kOhm
* Rset carries 1 mA, so vset reads 1.15 V at 1.62 V and -40 C, 0.85 V at
* 1.98 V and 1.0 V otherwise. It is a resistor because only instance
* expressions can see temper.
Iset 0 vset dc 1m
Rset vset 0 R={1000*(vdd < 1.7 ? (temper < 0 ? 1.15 : 1.0) : (vdd > 1.9 ? 0.85 : 1.0))}
Eref vref_src 0 vset 0 1
Rref vref_src vref 20k

* sipm, npe photoelectrons of 160 fC
Irise cath sipm EXP(0 {npe*160u} {tq} 1n 1 1)
Ifall sipm cath EXP(0 {npe*160u} {tq} 2n 1 1)
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
Xdut in in out vref gain ib vdd 0 preamp

* probe
.save v(out) v(in)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
* Keep the step at 0.05 ns for the whole run. A coarser step lets the
* timestep control integrate the 1 ns source differently at 1 and 50 pe,
* which reads as 0.2% of false nonlinearity.

* step per pe at 1 pe
echo "preamp_step: 1 pe"
alterparam npe = 1
reset
tran 0.05n 500n 0 0.05n
meas tran base avg v(out) from=50n to=90n
meas tran level find v(out) at=400n
let half = (base + level) / 2
let step = base - level
meas tran t_half when v(out)=$&half fall=1
set step_1 = "$&step"
set base_1 = "$&base"
set t_half_1 = "$&t_half"

* step per pe at 50 pe, with the range check
echo "preamp_step: 50 pe"
alterparam npe = 50
reset
tran 0.05n 500n 0 0.05n
meas tran base avg v(out) from=50n to=90n
meas tran level find v(out) at=400n
meas tran out_low min v(out)
meas tran in_peak max v(in)
let half = (base + level) / 2
let step = (base - level) / 50
meas tran t_half when v(out)=$&half fall=1
set step_50 = "$&step"
set t_half_50 = "$&t_half"
set out_low_50 = "$&out_low"
set in_peak_50 = "$&in_peak"

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m2 = minimum(abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m7 = minimum(abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m9 = minimum(abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m4 = minimum(abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m5 = minimum(abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
compose sat_50_all values $&sat_m1 $&sat_m2 $&sat_m7 $&sat_m8 $&sat_m9 $&sat_m10 $&sat_m11 $&sat_m3 $&sat_m4 $&sat_m5 $&sat_m6
let sat_50_mv = minimum(sat_50_all) * 1e3
set sat_50 = "$&sat_50_mv"
echo "  margins at 50 pe, m1 m2 m7 m8 m9 m10 m11 m3 m4 m5 m6: $&sat_50_all"

* range ends, sized from the 1 pe step to pass vref - 0.33 V and vref + 50 mV
let npe_low = ceil(0.34 / $step_1)
let npe_high = -ceil(0.055 / $step_1)
set npe_high = "$&npe_high"
echo "preamp_step: $&npe_low pe"
alterparam npe = $&npe_low
reset
tran 0.05n 500n 0 0.05n
meas tran base avg v(out) from=50n to=90n
meas tran low_end min v(out)

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m2 = minimum(abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m7 = minimum(abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m9 = minimum(abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m4 = minimum(abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m5 = minimum(abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
compose sat_low_all values $&sat_m1 $&sat_m2 $&sat_m7 $&sat_m8 $&sat_m9 $&sat_m10 $&sat_m11 $&sat_m3 $&sat_m4 $&sat_m5 $&sat_m6
let sat_low_mv = minimum(sat_low_all) * 1e3
let swing = low_end - base
set swing_low = "$&swing"
set sat_low = "$&sat_low_mv"
echo "  margins at the low end: $&sat_low_all"

echo "preamp_step: $npe_high pe"
alterparam npe = $npe_high
reset
tran 0.05n 500n 0 0.05n
meas tran base avg v(out) from=50n to=90n
meas tran high_end max v(out)

* smallest VDS - VDSAT over the event
let sat_m1 = minimum(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m2 = minimum(abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m7 = minimum(abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m8 = minimum(abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m9 = minimum(abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m10 = minimum(abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m11 = minimum(abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_m3 = minimum(abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m4 = minimum(abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m5 = minimum(abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_m6 = minimum(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
compose sat_high_all values $&sat_m1 $&sat_m2 $&sat_m7 $&sat_m8 $&sat_m9 $&sat_m10 $&sat_m11 $&sat_m3 $&sat_m4 $&sat_m5 $&sat_m6
let sat_high_mv = minimum(sat_high_all) * 1e3
let swing = high_end - base
set swing_high = "$&swing"
set sat_high = "$&sat_high_mv"
echo "  margins at the high end: $&sat_high_all"

* figures
let step_1pe_mv = ($step_1) * 1e3
let step_50pe_mv = ($step_50) * 1e3
let lin_err_pct = (step_50pe_mv / step_1pe_mv - 1) * 100
let lag_50_ns = ($t_half_50 - $t_half_1) * 1e9
let vout_base_v = $base_1
let out_low_50_v = $out_low_50
let in_step_50_mv = ($in_peak_50 - $base_1) * 1e3
let sat_50_mv = $sat_50
let swing_low_v = $swing_low
let sat_low_mv = $sat_low
let swing_high_v = $swing_high
let sat_high_mv = $sat_high
print step_1pe_mv step_50pe_mv lin_err_pct lag_50_ns vout_base_v out_low_50_v in_step_50_mv sat_50_mv
print swing_low_v sat_low_mv swing_high_v sat_high_mv
.endc

.end
