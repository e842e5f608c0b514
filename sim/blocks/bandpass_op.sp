bandpass supply current at code 2

* include
.include $ROOT/build/netlist/bandpass.spice

* parameters
.param vin0=1.0 vcm0=0.25

* force
Vdd vdds 0 pwl 0 0 1u {vdd}
Vidd vdds vdd 0
Vin ins 0 {vin0}
Rin ins in 50
Vcm vcms 0 {vcm0}
Rcm vcms vcm 20k
Iib vdds ib dc 10u
Rtau0 0 tau0 1k
Vtau1 tau1s 0 pwl 0 0 1u {vdd}
Rtau1 tau1s tau1 1k
Rtau2 0 tau2 1k
Cpd out 0 0.2p

* dut
Xdut in vsum vsum out vcm tau0 tau1 tau2 ib vdd 0 bandpass

* probe
.save v(out) v(vsum) i(vidd)

* control
.control
set num_threads=1
echo "bandpass_op: power-up transient at code 2"
tran 0.5n 6u uic
meas tran idd avg i(vidd) from=5u to=6u
meas tran out_avg avg v(out) from=5u to=6u
meas tran vsum_avg avg v(vsum) from=5u to=6u
let idd_ua = 1e6*idd
let offset_mv = 1000*(out_avg - 0.25)
echo "op_idd_ua = $&idd_ua"
echo "op_out_v = $&out_avg"
echo "op_offset_mv = $&offset_mv"
.endc

.end
