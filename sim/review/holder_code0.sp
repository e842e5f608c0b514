holder_code0: sh_out's baseline after code 0, with code 7 set at 20 us
* include
.include build/noonshaper.spice

* parameters
.param t_code=20u

* supplies, bias and static pins; code 0 until t_code, then code 7
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Vtau tau_drive 0 dc 0 pwl(0 0 {t_code} 0 {t_code+1n} {vdd})
Rtau0 tau_drive tau0 1k
Rtau1 tau_drive tau1 1k
Rtau2 tau_drive tau2 1k
Rgain gain 0 1k
Rhold hold 0 1k
Vreset reset 0 dc 0

* SiPM at rest
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0
Cload out 0 2p

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.sh_out) v(xdut.vcm_sh) v(xdut.vcm_bp)
tran 100n 1.5m 0 200n
let offset_mv = (v(xdut.sh_out) - v(xdut.vcm_sh)) * 1000
let hold = v(xdut.vcm_bp)
meas tran hold_at_code find v(xdut.vcm_bp) at=19.9u
echo "hold_at_code_v = $&hold_at_code"
wrdata holder_code0.txt offset_mv hold
.endc
.end
