startup: the channel from power-up, with a DC input current
* include
.include build/noonshaper.spice

* parameters (idc is the DC input current)
.param code=2 gain_level=0 idc=0
.param t_ramp=10u t_stop=120m t_release=119.8m
.csparam t_stop={t_stop}
.csparam t_release={t_release}
.param tau_bit0={code - 2*floor(code/2)}
.param tau_bit1={floor(code/2) - 2*floor(code/4)}
.param tau_bit2={floor(code/4)}

* ngspice finds no operating point with the supplies at 0 V, so they ramp from 0.2 V
.options method=gear
Vdd vdd 0 dc {vdd} pwl(0 0.2 {t_ramp} {vdd})
Ibias vdd ibias dc 10u pwl(0 0 {t_ramp} 10u)

* static pins follow the supply through 1 kOhm
Btau0 tau0_drive 0 v = v(vdd)*{tau_bit0}
Btau1 tau1_drive 0 v = v(vdd)*{tau_bit1}
Btau2 tau2_drive 0 v = v(vdd)*{tau_bit2}
Bgain gain_drive 0 v = v(vdd)*{gain_level}
Rtau0 tau0_drive tau0 1k
Rtau1 tau1_drive tau1 1k
Rtau2 tau2_drive tau2 1k
Rgain gain_drive gain 1k
Rhold hold 0 1k

* reset asserted through power-up, released 200 us before the end
Vreset_shape reset_shape 0 dc 1 pwl(0 1 {t_release} 1 {t_release+1n} 0)
Breset reset_drive 0 v = v(vdd)*v(reset_shape)
Rreset reset_drive reset 1k

* SiPM at rest, with the DC current beside it in the signal's direction
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0
Idc cath sipm dc {idc} pwl(0 0 {t_ramp} {idc})

* next stage
Cload out 0 2p

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* idle levels at full supply, reset asserted
op
let csa_idle = v(xdut.csa_out)
let sh_idle = v(xdut.sh_out)
let out_idle = v(out)
echo "csa_out_idle_v = $&csa_idle"
echo "sh_out_idle_v = $&sh_idle"
echo "out_idle_v = $&out_idle"
echo "t_release_s = $&t_release"

* idle currents of the preamplifier's PMOS diodes, M3A on the reference side and M4A on IN's
let m3a_idle_ua = abs(@m.xdut.xpreamp.xm3a.msky130_fd_pr__pfet_01v8[id]) * 1e6
let m4a_idle_ua = abs(@m.xdut.xpreamp.xm4a.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "m3a_idle_ua = $&m3a_idle_ua"
echo "m4a_idle_ua = $&m4a_idle_ua"

* power-up
save v(xdut.csa_out) v(xdut.vref_csa) v(xdut.servo_gate) v(xdut.sh_out) v(in) v(out)
save @m.xdut.xpreamp.xm3a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpreamp.xm4a.msky130_fd_pr__pfet_01v8[id]
tran 100n $&t_stop 0 1u
let csa = v(xdut.csa_out)
let vref = v(xdut.vref_csa)
let gate = v(xdut.servo_gate)
let sh = v(xdut.sh_out)
let input = v(in)
let held = v(out)
let diode_ref = abs(@m.xdut.xpreamp.xm3a.msky130_fd_pr__pfet_01v8[id])
let diode_in = abs(@m.xdut.xpreamp.xm4a.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt csa vref gate sh input held diode_ref diode_in
rusage time
.endc
.end
