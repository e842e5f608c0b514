rate_run: held values of 10-pe events at random times, 100 kHz mean rate
* include
.include build/noonshaper.spice

* parameters
.param code=2 gain_level=0 t_stop=230u
.csparam t_stop={t_stop}

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* shaping code and gain through 1 kOhm
.param tau_bit0={code - 2*floor(code/2)}
.param tau_bit1={floor(code/2) - 2*floor(code/4)}
.param tau_bit2={floor(code/4)}
Vtau0 tau0_drive 0 {vdd*tau_bit0}
Vtau1 tau1_drive 0 {vdd*tau_bit1}
Vtau2 tau2_drive 0 {vdd*tau_bit2}
Vgain gain_drive 0 {vdd*gain_level}
Rtau0 tau0_drive tau0 1k
Rtau1 tau1_drive tau1 1k
Rtau2 tau2_drive tau2 1k
Rgain gain_drive gain 1k

* SiPM, 320 pF behind 50 Ohm, and its events: scripts/rate_run.tcl puts the path of
* its pulse train here
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0
.include EVENTS

* RESET and HOLD of every read cycle, 1 ns edges through 1 kOhm: scripts/rate_run.tcl
* puts the path of its sources here
.include CONTROLS
Rreset reset_drive reset 1k
Rhold hold_drive hold 1k

* next stage
Cload out 0 2p

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.sh_out) v(xdut.vcm_bp)

* Hold the step to 1 ns. With 5 ns the held values of a trial run moved by 0.1%.
tran 0.2n $&t_stop 0 1n
meas tran pedestal find v(out) at=480n
echo "pedestal_v = $&pedestal"
let output = v(out)
let sh = v(xdut.sh_out)
let reference = v(xdut.vcm_bp)
wrdata rate_run.txt output sh reference
rusage time
.endc
.end
