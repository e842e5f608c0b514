preamp output noise by source

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* options
* Leave the default sparse solver, KLU breaks .noise.

* parameters
.param gain_state=0

* force
Vdd vdd 0 {vdd}
Iib_preamp vdd ib_pre dc 10u
Iib_servo vdd ib_srv dc 10u
Vgain gain_src 0 {gain_state * vdd}
Rgain gain_src gain 1k

* vref_csa from the bias block, its current outputs held at 0.7 V
Ibias vdd ibias dc 10u
Vbias_pre bias_pre 0 0.7
Vbias_fvf bias_fvf 0 0.7
Vbias_bp bias_bp 0 0.7
Vbias_pd bias_pd 0 0.7
Vbias_srv bias_srv 0 0.7
xbias ibias bias_pre bias_fvf bias_bp bias_pd vref_csa vref_in vcm_sh bias_srv ib_blh vdd 0 bias

* sipm, no pulse, with a unit current into it as the noise input
Cd sipm 0 320p
Rs sipm in 50
Iin 0 sipm dc 0 ac 1

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
xpreamp in in out vref_in gain ib_pre vdd 0 diode diode preamp
xservo out vref_csa in servo_gate servo_gate ib_srv vdd 0 servo

.control
set num_threads=1
echo "preamp_noise: output noise density"
noise v(out) Iin dec 20 100k 20meg 1
setplot noise1

* input quarters, recycling mirrors, cascodes, output mirror and tail
let input = 0 * onoise_spectrum
foreach device xm1 xm1a xm2 xm2a
  let input = input + v(onoise.m.xpreamp.{$device}.msky130_fd_pr__nfet_01v8)^2
end
let source = 0 * onoise_spectrum
foreach device xm3 xm3a xm4 xm4a
  let source = source + v(onoise.m.xpreamp.{$device}.msky130_fd_pr__pfet_01v8)^2
end
let cascodes = 0 * onoise_spectrum
foreach device xm3c.msky130_fd_pr__pfet_01v8 xm4c.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__nfet_01v8
  let cascodes = cascodes + v(onoise.m.xpreamp.{$device})^2
end
let mirror = v(onoise.m.xpreamp.xm9.msky130_fd_pr__nfet_01v8)^2 + v(onoise.m.xpreamp.xm10.msky130_fd_pr__nfet_01v8)^2

* local bias and its filters
let bias = 0 * onoise_spectrum
foreach device xm12.msky130_fd_pr__nfet_01v8 xm25.msky130_fd_pr__nfet_01v8 xm26.msky130_fd_pr__pfet_01v8 xm15.msky130_fd_pr__pfet_01v8 xm16.msky130_fd_pr__nfet_01v8
  let bias = bias + v(onoise.m.xpreamp.{$device})^2
end
foreach resistor xr1 xr2 xr30 xr9s xr10s xrcp1 xrcp2 xrcn1 xrcn2 xrv1 xrv2 xrv3 xrv4 xrv5 xrv6 xrv7 xrv8 xrv9 xrv10 xrv11 xrv12 xrv13 xrv14 xrv15 xrv16 xrv17 xrv18 xrv19 xrv20
  let bias = bias + v(onoise_r.xpreamp.{$resistor}.rhead)^2 + v(onoise_r.xpreamp.{$resistor}.rbody)^2
end

* feedback resistors
let feedback = 0 * onoise_spectrum
foreach resistor xr3 xr4 xr5 xr6 xr7 xr8 xr9 xrz1 xrz2
  let feedback = feedback + v(onoise_r.xpreamp.{$resistor}.rhead)^2 + v(onoise_r.xpreamp.{$resistor}.rbody)^2
end

* servo with the bias block behind vref_csa, and its sink mirror alone
let servo = 0 * onoise_spectrum
foreach device xmb0.msky130_fd_pr__nfet_01v8 xmb1.msky130_fd_pr__nfet_01v8 xmb2.msky130_fd_pr__nfet_01v8 xmb3.msky130_fd_pr__nfet_01v8 xmb4.msky130_fd_pr__nfet_01v8 xmb5.msky130_fd_pr__nfet_01v8 xmb6.msky130_fd_pr__nfet_01v8 xmb7.msky130_fd_pr__nfet_01v8 xma.msky130_fd_pr__nfet_01v8 xmr.msky130_fd_pr__nfet_01v8 xmfa.msky130_fd_pr__nfet_01v8_lvt xmfb.msky130_fd_pr__nfet_01v8_lvt xmc.msky130_fd_pr__nfet_01v8 xmd.msky130_fd_pr__nfet_01v8 xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmp0.msky130_fd_pr__pfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8_lvt xmp3.msky130_fd_pr__pfet_01v8_lvt xmq.msky130_fd_pr__pfet_01v8_lvt
  let servo = servo + v(onoise.m.xservo.{$device})^2
end
foreach resistor xrla xrlb xrq xrn1 xrn2
  let servo = servo + v(onoise_r.xservo.{$resistor}.rhead)^2 + v(onoise_r.xservo.{$resistor}.rbody)^2
end
let sink = v(onoise.m.xservo.xmq.msky130_fd_pr__pfet_01v8_lvt)^2 + v(onoise.m.xservo.xmn1.msky130_fd_pr__nfet_01v8)^2 + v(onoise.m.xservo.xmn2.msky130_fd_pr__nfet_01v8)^2
foreach resistor xrq xrn1 xrn2
  let sink = sink + v(onoise_r.xservo.{$resistor}.rhead)^2 + v(onoise_r.xservo.{$resistor}.rbody)^2
end
let reference = 0 * onoise_spectrum
foreach device xmn0.msky130_fd_pr__nfet_01v8 xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmn3.msky130_fd_pr__nfet_01v8 xmp0.msky130_fd_pr__pfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 xmp3.msky130_fd_pr__pfet_01v8 xmp4.msky130_fd_pr__pfet_01v8 xmp5.msky130_fd_pr__pfet_01v8 xmp6.msky130_fd_pr__pfet_01v8 xmp7.msky130_fd_pr__pfet_01v8
  let reference = reference + v(onoise.m.xbias.{$device})^2
end
foreach resistor xmr1 xrref
  let reference = reference + v(onoise_r.xbias.{$resistor}.rhead)^2 + v(onoise_r.xbias.{$resistor}.rbody)^2
end
let servo = servo + reference

* sipm series resistance, and what is left (GAIN switch, integrator load)
let sipm = v(onoise_rs)^2
let total = v(onoise_spectrum)^2
let rest = total - input - source - cascodes - mirror - bias - feedback - servo - sipm

* densities at 1 MHz (point 20) and 2.5 MHz (point 28), nV per root Hz at out
let f_low = real(frequency[20])
let f_high = real(frequency[28])
echo "  points at $&f_low and $&f_high Hz"
let input_2m5_nv = sqrt(input[28]) * 1e9
let source_2m5_nv = sqrt(source[28]) * 1e9
let cascodes_2m5_nv = sqrt(cascodes[28]) * 1e9
let mirror_2m5_nv = sqrt(mirror[28]) * 1e9
let bias_2m5_nv = sqrt(bias[28]) * 1e9
let feedback_2m5_nv = sqrt(feedback[28]) * 1e9
let servo_2m5_nv = sqrt(servo[28]) * 1e9
let sipm_2m5_nv = sqrt(sipm[28]) * 1e9
let rest_2m5_nv = sqrt(rest[28]) * 1e9
let total_2m5_nv = sqrt(total[28]) * 1e9
let total_1m_nv = sqrt(total[20]) * 1e9
let servo_1m_nv = sqrt(servo[20]) * 1e9
let sink_2m5_nv = sqrt(sink[28]) * 1e9
let reference_2m5_nv = sqrt(reference[28]) * 1e9
print input_2m5_nv source_2m5_nv cascodes_2m5_nv mirror_2m5_nv bias_2m5_nv feedback_2m5_nv servo_2m5_nv sipm_2m5_nv rest_2m5_nv total_2m5_nv
print total_1m_nv servo_1m_nv sink_2m5_nv reference_2m5_nv
.endc

.end
