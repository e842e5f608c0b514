preamp output noise by source

* include
.include $ROOT/build/netlist/preamp.spice

* options
* Leave the default sparse solver, KLU breaks .noise.

* parameters
.param gain_state=0

* force
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vgain gain_src 0 {gain_state * vdd}
Rgain gain_src gain 1k

* vref level of the corner, behind the bias block's 20 kOhm
* Rset carries 1 mA, so vset reads 1.15 V at 1.62 V and -40 C, 0.85 V at
* 1.98 V and 1.0 V otherwise. It is a resistor because only instance
* expressions can see temper.
Iset 0 vset dc 1m ac 1
Rset vset 0 R={1000*(vdd < 1.7 ? (temper < 0 ? 1.15 : 1.0) : (vdd > 1.9 ? 0.85 : 1.0))}
Eref vref_src 0 vset 0 1
Rref vref_src vref 20k

* sipm, no pulse
Cd sipm 0 320p
Rs sipm fb 50

* integrator load at code 7
XR1 out x 0 sky130_fd_pr__res_high_po W=0.69 L=44.3
XC1 x 0 sky130_fd_pr__cap_mim_m3_1 W=7.55 L=7.55 MF=49 m=49

* dut
Xdut fb fb out vref gain ib vdd 0 preamp

.control
set num_threads=1
echo "preamp_noise: output noise density"
noise v(out) Iset dec 20 100k 20meg 1
setplot noise1

* group the sources
let pair = v(onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8)^2 + v(onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8)^2
let sources = v(onoise.m.xdut.xm3.msky130_fd_pr__pfet_01v8)^2 + v(onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8)^2
let mirror = v(onoise.m.xdut.xm9.msky130_fd_pr__nfet_01v8)^2 + v(onoise.m.xdut.xm10.msky130_fd_pr__nfet_01v8)^2
let tail = v(onoise.m.xdut.xm11.msky130_fd_pr__nfet_01v8)^2 + v(onoise.m.xdut.xm12.msky130_fd_pr__nfet_01v8)^2 + v(onoise_r.xdut.xr30.rhead)^2 + v(onoise_r.xdut.xr30.rbody)^2
let filter_10 = v(onoise_r.xdut.xr10.rhead)^2 + v(onoise_r.xdut.xr10.rbody)^2 + v(onoise_r.xdut.xr11.rhead)^2 + v(onoise_r.xdut.xr11.rbody)^2 + v(onoise_r.xdut.xr12.rhead)^2 + v(onoise_r.xdut.xr12.rbody)^2 + v(onoise_r.xdut.xr13.rhead)^2 + v(onoise_r.xdut.xr13.rbody)^2
let filter_14 = v(onoise_r.xdut.xr14.rhead)^2 + v(onoise_r.xdut.xr14.rbody)^2 + v(onoise_r.xdut.xr15.rhead)^2 + v(onoise_r.xdut.xr15.rbody)^2 + v(onoise_r.xdut.xr16.rhead)^2 + v(onoise_r.xdut.xr16.rbody)^2 + v(onoise_r.xdut.xr17.rhead)^2 + v(onoise_r.xdut.xr17.rbody)^2
let filter_18 = v(onoise_r.xdut.xr18.rhead)^2 + v(onoise_r.xdut.xr18.rbody)^2 + v(onoise_r.xdut.xr19.rhead)^2 + v(onoise_r.xdut.xr19.rbody)^2 + v(onoise_r.xdut.xr20.rhead)^2 + v(onoise_r.xdut.xr20.rbody)^2 + v(onoise_r.xdut.xr21.rhead)^2 + v(onoise_r.xdut.xr21.rbody)^2
let filter_22 = v(onoise_r.xdut.xr22.rhead)^2 + v(onoise_r.xdut.xr22.rbody)^2 + v(onoise_r.xdut.xr23.rhead)^2 + v(onoise_r.xdut.xr23.rbody)^2 + v(onoise_r.xdut.xr24.rhead)^2 + v(onoise_r.xdut.xr24.rbody)^2 + v(onoise_r.xdut.xr25.rhead)^2 + v(onoise_r.xdut.xr25.rbody)^2
let filter_26 = v(onoise_r.xdut.xr26.rhead)^2 + v(onoise_r.xdut.xr26.rbody)^2 + v(onoise_r.xdut.xr27.rhead)^2 + v(onoise_r.xdut.xr27.rbody)^2 + v(onoise_r.xdut.xr28.rhead)^2 + v(onoise_r.xdut.xr28.rbody)^2 + v(onoise_r.xdut.xr29.rhead)^2 + v(onoise_r.xdut.xr29.rbody)^2
let filter = filter_10 + filter_14 + filter_18 + filter_22 + filter_26
let total = v(onoise_spectrum)^2

* densities at 1 MHz (point 20) and 2.5 MHz (point 28), nV per root Hz at out
let pair_1m = pair[20]
let pair_2m5 = pair[28]
let sources_2m5 = sources[28]
let mirror_2m5 = mirror[28]
let tail_2m5 = tail[28]
let filter_1m = filter[20]
let filter_2m5 = filter[28]
let total_2m5 = total[28]
let f_low = real(frequency[20])
let f_high = real(frequency[28])
echo "  points at $&f_low and $&f_high Hz"
let pair_2m5_nv = sqrt(pair_2m5) * 1e9
let sources_2m5_nv = sqrt(sources_2m5) * 1e9
let mirror_2m5_nv = sqrt(mirror_2m5) * 1e9
let tail_2m5_nv = sqrt(tail_2m5) * 1e9
let filter_2m5_nv = sqrt(filter_2m5) * 1e9
let total_2m5_nv = sqrt(total_2m5) * 1e9
let filter_pair_1m_pct = filter_1m / pair_1m * 100
let filter_pair_2m5_pct = filter_2m5 / pair_2m5 * 100
print pair_2m5_nv sources_2m5_nv mirror_2m5_nv tail_2m5_nv filter_2m5_nv total_2m5_nv filter_pair_1m_pct filter_pair_2m5_pct
.endc

.end
