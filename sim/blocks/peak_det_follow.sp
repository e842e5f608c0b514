peak_det follower sweep over the input range

* include
.include $ROOT/build/netlist/peak_det.spice

* parameters
.param tper=5u

* shaper pulse, CR-RC2 with a 100 ns peaking time, height a
.subckt shaper_pulse p m a=0.1 delay=0
Vpulse p m PWL(0n 0 10n {a*0.0605} 20n {a*0.1981} 30n {a*0.3650} 40n {a*0.5312} 50n {a*0.6796}
+ 60n {a*0.8012} 64n {a*0.8415} 68n {a*0.8769} 72n {a*0.9075} 76n {a*0.9334} 80n {a*0.9548}
+ 84n {a*0.9717} 88n {a*0.9845} 92n {a*0.9933} 96n {a*0.9984} 100n {a*1.0000} 104n {a*0.9984}
+ 108n {a*0.9939} 112n {a*0.9867} 116n {a*0.9771} 120n {a*0.9653} 124n {a*0.9514} 128n {a*0.9359}
+ 132n {a*0.9188} 136n {a*0.9003} 140n {a*0.8807} 160n {a*0.7711} 180n {a*0.6541} 200n {a*0.5413}
+ 220n {a*0.4391} 240n {a*0.3503} 260n {a*0.2756} 280n {a*0.2142} 300n {a*0.1648} 350n {a*0.0825}
+ 400n {a*0.0397} 450n {a*0.0185} 500n {a*0.0084} 550n {a*0.0037} 600n {a*0.0016} 650n {a*0.0007}
+ 700n 0) td={delay}
.ends

* force
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib dc 10u
Vbase base 0 PWL(0 0.192 5.6u 0.192 5.601u 0.25)
Xpulse0 n1 base shaper_pulse a=0.008 delay={0*tper+3u}
Xpulse1 n2 n1 shaper_pulse a=0.008 delay={1*tper+3u}
Xpulse2 n3 n2 shaper_pulse a=0.05 delay={2*tper+3u}
Xpulse3 n4 n3 shaper_pulse a=0.15 delay={3*tper+3u}
Xpulse4 n5 n4 shaper_pulse a=0.25 delay={4*tper+3u}
Xpulse5 n6 n5 shaper_pulse a=0.4 delay={5*tper+3u}
Xpulse6 src n6 shaper_pulse a=0.5 delay={6*tper+3u}
Rsrc src in 100
Vhold hold_drive 0 PULSE(0 {vdd} 3.4u 1n 1n 2.2u {tper})
Rhold hold_drive hold 1k
Vreset reset_drive 0 PULSE(0 {vdd} 0.5u 1n 1n 0.3u {tper})
Rreset reset_drive reset 1k
Cload out 0 2p

* dut
Xdut in out hold reset ib out vdd vss peak_det

* control
.control
set num_threads=1
save in out
echo "peak_det_follow: seven events, peaks 0.2 to 0.75 V"
tran 1n 35u 0 2n

* held error per event
let err_min = 1
let err_max = -1
let peaks = vector(7)
let helds = vector(7)
foreach k 0 1 2 3 4 5 6
  let t_start = $k*5e-6 + 2.95e-6
  let t_held = $k*5e-6 + 3.5e-6
  meas tran in_peak max v(in) from=$&t_start to=$&t_held
  meas tran out_held find v(out) at=$&t_held
  meas tran out_before find v(out) at=$&t_start
  meas tran in_before find v(in) at=$&t_start
  let err_mv = 1000*(out_held - in_peak)
  let ped_mv = 1000*(out_before - in_before)
  let peaks[$k] = in_peak
  let helds[$k] = out_held
  echo "in_peak_v_$k = $&in_peak"
  echo "held_err_mv_$k = $&err_mv"
  echo "pedestal_mv_$k = $&ped_mv"
  if err_mv < err_min
    let err_min = err_mv
  end
  if err_mv > err_max
    let err_max = err_mv
  end
end

* spread over the range
let held_err_spread_mv = err_max - err_min
print held_err_spread_mv

* linearity from 1 pe to 50 pe on the 0.25 V baseline
let slope = (helds[5] - helds[1])/(peaks[5] - peaks[1])
let dev_max = 0
foreach k 2 3 4
  let dev = abs(helds[$k] - helds[1] - slope*(peaks[$k] - peaks[1]))
  if dev > dev_max
    let dev_max = dev
  end
end
let held_gain = slope
let held_inl_pct = 100*dev_max/0.4
print held_gain held_inl_pct
.endc

.end
