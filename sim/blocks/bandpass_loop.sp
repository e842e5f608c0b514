bandpass loop gain at codes 1 and 7

* include
.include $ROOT/build/netlist/bandpass.spice

* parameters
.param vin0=1.0 vcm0=0.25

* force
Vdd vdd 0 {vdd}
Vin ins 0 {vin0}
Rin ins in 50
Vcm vcms 0 {vcm0}
Rcm vcms vcm 20k
Iib vdd ib dc 10u
Vtau0 tau0s 0 {vdd}
Rtau0 tau0s tau0 1k
Vtau1 tau1s 0 0
Rtau1 tau1s tau1 1k
Vtau2 tau2s 0 0
Rtau2 tau2s tau2 1k
Cpd out 0 0.2p

* loop break at (vn, vsum)
Vi vn vsum dc 0 ac 1
Ii 0 vn dc 0 ac 0

* dut
Xdut in vsum vn out vcm tau0 tau1 tau2 ib vdd 0 bandpass

* probe
.save v(vn) v(vsum) i(vi) v(vdd)

* control
.control
set num_threads=1

* code 1
op
echo "bandpass_loop: code 1, vsum at $&v(vsum) V"

* inject voltage
alter vi acmag = 1
alter ii acmag = 0
ac dec 40 10k 10g
let vx = v(vn)
let vy = v(vsum)

* inject current
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 10k 10g
let tv = -ac1.vy/ac1.vx
let ti = i(vi)/(1 - i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcross when tdb=0 fall=1
meas ac phcross find tph at=fcross
let pm = 180 + phcross
let fc = fcross/1e6
let tlow = tdb[0]
echo "pm_shaper_25_deg = $&pm"
echo "fc_shaper_25_mhz = $&fc"
echo "t_low_25_db = $&tlow"

* code 7
let vsup = op1.v(vdd)
alter vtau1 dc = $&vsup
alter vtau2 dc = $&vsup
op
echo "bandpass_loop: code 7, vsum at $&v(vsum) V"

* inject voltage
alter vi acmag = 1
alter ii acmag = 0
ac dec 40 10k 10g
let vx = v(vn)
let vy = v(vsum)

* inject current
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 10k 10g
let tv = -ac3.vy/ac3.vx
let ti = i(vi)/(1 - i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcross when tdb=0 fall=1
meas ac phcross find tph at=fcross
let pm = 180 + phcross
let fc = fcross/1e6
let tlow = tdb[0]
echo "pm_shaper_175_deg = $&pm"
echo "fc_shaper_175_mhz = $&fc"
echo "t_low_175_db = $&tlow"
.endc

.end
