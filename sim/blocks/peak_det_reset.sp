peak_det reset and restart

* include
.include $ROOT/build/netlist/peak_det.spice

* parameters
.param vbase=0.25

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
Vbase base 0 {vbase}
Xlarge n1 base shaper_pulse a=0.4 delay=1u
Xsecond src n1 shaper_pulse a=0.5 delay=2u
Rsrc src in 100
Vhold hold_drive 0 PWL(0 0 1.4u 0 1.401u {vdd} 3.1u {vdd} 3.101u 0)
Rhold hold_drive hold 1k
Vreset reset_drive 0 PWL(0 0 3u 0 3.001u {vdd} 3.3u {vdd} 3.301u 0)
Rreset reset_drive reset 1k
Cload out 0 2p

* dut
Xdut in out hold reset ib out vdd vss peak_det

* control
.control
set num_threads=1
save in out vdd#branch
echo "peak_det_reset: 0.4 V event held, 0.5 V event during hold, reset at 3 us, released at 3.3 us"
tran 1n 25u 0 10n

* held value, then a larger event while held
meas tran out_held find v(out) at=1.9u
meas tran out_late find v(out) at=2.9u
meas tran in_rest find v(in) at=1.9u
let held_height_mv = 1000*(out_held - in_rest)
let hold_reject_mv = 1000*(out_late - out_held)

* cleared level at the end of reset
meas tran out_cleared find v(out) at=3.29u
let cleared_mv = 1000*(out_cleared - in_rest)

* restart after release
meas tran out_max max v(out) from=3.31u to=25u
meas tran out_5u find v(out) at=8.3u
meas tran out_20u find v(out) at=23.3u
meas tran in_end find v(in) at=23.3u
let pedestal_mv = 1000*(out_5u - in_end)
let pedestal_20us_mv = 1000*(out_20u - in_end)
let restart_peak_mv = 1000*(out_max - in_end)
print held_height_mv hold_reject_mv cleared_mv
print restart_peak_mv pedestal_mv pedestal_20us_mv

* idle supply current, ib included
meas tran idd_avg avg i(vdd) from=15u to=25u
let idle_current_ua = -1e6*idd_avg + 10
print idle_current_ua
.endc

.end
