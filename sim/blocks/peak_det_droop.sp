peak_det droop and idle drift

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
Xsmall n1 base shaper_pulse a=0.008 delay=101u
Xlarge src n1 shaper_pulse a=0.4 delay=105u
Rsrc src in 100
Vhold hold_drive 0 PWL(0 0 101.4u 0 101.401u {vdd} 103.1u {vdd} 103.101u 0 105.4u 0 105.401u {vdd})
Rhold hold_drive hold 1k
Vreset reset_drive 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 103u 0 103.001u {vdd} 103.3u {vdd} 103.301u 0)
Rreset reset_drive reset 1k
Cload out 0 2p

* static leakage copies, out forced 0.4 V above in
Iib_hold vdd ib_hold dc 10u
Iib_wait vdd ib_wait dc 10u
Vin_static in_static 0 {vbase}
Vforce_hold force_hold 0 {vbase+0.4}
Vforce_wait force_wait 0 {vbase+0.4}
Vhold_on hold_on 0 {vdd}
Vhold_off hold_off 0 0
Vreset_off reset_off 0 0

* dut
Xdut in out hold reset ib out vdd vss peak_det
Xhold in_static force_hold hold_on reset_off ib_hold force_hold vdd vss peak_det
Xwait in_static force_wait hold_off reset_off ib_wait force_wait vdd vss peak_det

* control
.control
set num_threads=1
save in out vforce_hold#branch vforce_wait#branch
echo "peak_det_droop: 100 us wait, 1-pe event, then a 0.4 V event held for 2 us"
tran 1n 107.5u 0 20n

* idle drift over the wait
meas tran out_wait_start find v(out) at=1.5u
meas tran out_wait_end find v(out) at=100.5u
let idle_drift_mv = 1000*(out_wait_end - out_wait_start)
meas tran in_wait_end find v(in) at=100.5u
let pedestal_wait_mv = 1000*(out_wait_end - in_wait_end)

* 1-pe event after the wait
meas tran in_peak_1pe max v(in) from=100.9u to=101.4u
meas tran out_held_1pe find v(out) at=101.5u
let held_1pe_mv = 1000*(out_held_1pe - out_wait_end)
let peak_1pe_mv = 1000*(in_peak_1pe - in_wait_end)
let err_1pe_mv = held_1pe_mv - peak_1pe_mv

* droop of a 0.4 V event
meas tran out_before find v(out) at=104.95u
meas tran out_hold find v(out) at=105.41u
meas tran out_late find v(out) at=107.41u
let held_height_mv = 1000*(out_hold - out_before)

* loss between the peak of out and the hold edge
meas tran out_top max v(out) from=105u to=105.399u
meas tran out_edge find v(out) at=105.399u
let peak_to_hold_pct = 100*(out_edge - out_top)/(out_hold - out_before)
let droop_pct = 100*(out_late - out_hold)/(out_hold - out_before)
print idle_drift_mv pedestal_wait_mv
print peak_1pe_mv held_1pe_mv err_1pe_mv
print held_height_mv droop_pct peak_to_hold_pct

* net currents into a forced out, positive upward
meas tran i_hold avg i(vforce_hold) from=50u to=100u
meas tran i_wait avg i(vforce_wait) from=50u to=100u
let hold_leak_na = 1e9*i_hold
let wait_sink_na = -1e9*i_wait
print hold_leak_na wait_sink_na
.endc

.end
