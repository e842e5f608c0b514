bandpass at code 0 from power-up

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
Rtau1 0 tau1 1k
Rtau2 0 tau2 1k
Cpd out 0 0.2p

* dut
Xdut in vsum vsum out vcm tau0 tau1 tau2 ib vdd 0 bandpass

* probe
.save v(out) v(vsum) i(vidd)

* control
.control
set num_threads=1
echo "bandpass_code0: power-up transient at code 0"
tran 0.5n 6u uic
meas tran out_pp pp v(out) from=5u to=6u
meas tran out_avg avg v(out) from=5u to=6u
meas tran idd avg i(vidd) from=5u to=6u
let out_pp_mv = 1000*out_pp
let idd_ua = 1e6*idd
echo "code0_out_pp_mv = $&out_pp_mv"
echo "code0_out_v = $&out_avg"
echo "code0_idd_ua = $&idd_ua"
.endc

.end
