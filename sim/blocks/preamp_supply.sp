preamp supply step with the servo

* include
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/servo.spice

* options
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

* force, vdd 10 mV up at 1 us with a 1 ns edge
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u {vdd + 10m})
Iib_preamp vdd ib_pre dc 10u
Iib_servo vdd ib_srv dc 10u
Vgain gain_src 0 0
Rgain gain_src gain 1k

* vref_csa from the bias block, its current outputs held at 0.7 V
Ibias vdd ibias dc 10u
Vbias_pre bias_pre 0 0.7
Vbias_fvf bias_fvf 0 0.7
Vbias_bp bias_bp 0 0.7
Vbias_pd bias_pd 0 0.7
Vbias_srv bias_srv 0 0.7
xbias ibias bias_pre bias_fvf bias_bp bias_pd vref_csa vref_in vcm_sh bias_srv ib_blh vdd 0 bias

* sipm, no pulse
Cd sipm 0 320p
Rs sipm in 50

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* servo supply, the stepped vdd or, with quiet at 1, the level before the step
.param quiet=0
Bservo_supply vdd_servo 0 v = v(vdd) + {quiet} * ({vdd} - v(vdd))

* dut
xpreamp in in out vref_in gain ib_pre vdd 0 diode diode preamp
xservo out vref_csa in servo_gate servo_gate ib_srv vdd_servo 0 servo

* probe
.save v(in) v(out) v(vdd) v(vref_csa) v(servo_gate)

.control
set num_threads=1

foreach setting 0 1
  if $setting = 0
    echo "preamp_supply: 10 mV step on vdd"
    set tag = ""
  else
    echo "preamp_supply: the same step with the servo on a quiet supply"
    set tag = "_quiet"
  end
  alterparam quiet = $setting
  reset
  tran 1n 60u 0 20n

  * changes from the level before the step, mV
  meas tran in_base avg v(in) from=0.5u to=1u
  meas tran out_base avg v(out) from=0.5u to=1u
  let in_change = (v(in) - in_base) * 1e3
  let out_change = (v(out) - out_base) * 1e3
  let in_size = abs(in_change)
  let out_size = abs(out_change)

  * within the shaping window and over the whole run
  meas tran in_200ns find in_change at=1.2u
  meas tran out_200ns find out_change at=1.2u
  meas tran in_peak max in_size from=1u to=60u
  meas tran out_peak max out_size from=1u to=60u
  meas tran out_end find out_change at=60u
  let at_peak = out_size ge vecmax(out_size)
  let out_peak_time = (mean(time * at_peak) / mean(at_peak) - 1u) * 1e6
  echo "in_200ns{$tag}_mv = $&in_200ns"
  echo "out_200ns{$tag}_mv = $&out_200ns"
  echo "in_peak{$tag}_mv = $&in_peak"
  echo "out_peak{$tag}_mv = $&out_peak"
  echo "out_peak{$tag}_us = $&out_peak_time"
  echo "out_end{$tag}_mv = $&out_end"
end
.endc

.end
