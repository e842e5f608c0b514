noise: output noise at sh_out over the 1-pe peak, 50 ns setting
* include
.include build/noonshaper.spice
.include sim/force.spice

* parameters
.param code=2 gain_level=0 npe=1
.param t_release=200n tq=400n t_hold=10u

* dut
xdut in out tau0 tau1 tau2 gain hold reset ibias vdd 0 noonshaper

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vcath acmag=1
noise v(xdut.sh_out) vcath dec 20 1k 1g
setplot noise1
wrdata noise_sh.txt onoise_spectrum
save v(xdut.sh_out)
tran 0.25n 800n
let sh = v(xdut.sh_out)
linearize sh
wrdata sh_pe1.txt sh
.endc
.end
