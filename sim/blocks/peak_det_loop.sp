peak_det tracking loop gain

* include
.include $ROOT/build/netlist/peak_det.spice

* parameters
.param vbase=0.25

* force
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib dc 10u
Vsrc src 0 {vbase}
Rsrc src in 100
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
Vreset reset_drive 0 0
Rreset reset_drive reset 1k
Iload out 0 dc 0.5u
Cload out 0 2p

* dut
Xdut in x hold reset ib out vdd vss peak_det

* probe
Vi x out dc 0 ac 1
Ii 0 x dc 0 ac 0

* control
.control
set num_threads=1
echo "peak_det_loop: loop broken at (fbn, out)"

* loop gain at 0.5u drawn from out
echo "peak_det_loop: 0.5u drawn from out"
alter iload dc = 0.5u
alter vi acmag = 1
alter ii acmag = 0
op
print v(out) v(xdut.gate)
ac dec 50 1k 10g
let tv = -v(out)/v(x)
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 1k 10g
let ti = i(vi)/(1 - i(vi))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phase_c find tphase at=fc
let pm_low = 180 + phase_c
let fc_low = fc/1e6
set pm_low = "$&pm_low"
set fc_low = "$&fc_low"

* loop gain at 25u drawn from out
echo "peak_det_loop: 25u drawn from out"
alter iload dc = 25u
alter vi acmag = 1
alter ii acmag = 0
op
print v(out) v(xdut.gate)
ac dec 50 1k 10g
let tv = -v(out)/v(x)
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 1k 10g
let ti = i(vi)/(1 - i(vi))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phase_c find tphase at=fc
let pm_high = 180 + phase_c
let fc_high = fc/1e6
set pm_high = "$&pm_high"
set fc_high = "$&fc_high"

* report
let pm_pd_low_deg = $pm_low
let pm_pd_high_deg = $pm_high
let fc_pd_low_mhz = $fc_low
let fc_pd_high_mhz = $fc_high
let pm_pd_deg = pm_pd_low_deg
if pm_pd_high_deg < pm_pd_low_deg
  let pm_pd_deg = pm_pd_high_deg
end
print pm_pd_low_deg pm_pd_high_deg fc_pd_low_mhz fc_pd_high_mhz
print pm_pd_deg
.endc

.end
