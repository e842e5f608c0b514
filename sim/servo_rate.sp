servo_rate: csa_out between 10-pe events at random times, 100 kHz mean rate
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters (the SiPM's own event is kept out of the run)
.param code=2 gain_level=0 npe=0
.param t_release=300n tq=1 t_hold=1 t_stop=220u
.csparam t_stop={t_stop}

* events: scripts/servo_rate.tcl puts the path of its pulse train here
.include EVENTS

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.csa_out) v(xdut.servo_gate) v(xdut.sh_out)
tran 1n $&t_stop 0 20n
let csa = v(xdut.csa_out)
let gate = v(xdut.servo_gate)
let sh = v(xdut.sh_out)
wrdata rate.txt csa gate sh
rusage time
.endc
.end
