model_peak_det: gain, offset, tracking, droop and clip of the peak detector
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* parameters
.param period=3u

* shaper pulse, CR-RC2 with a 100 ns peaking time, height a
.subckt shaper_pulse p m a=0.1 delay=0
Vpulse p m PWL(0n 0 10n {a*0.0605} 20n {a*0.1981} 30n {a*0.3650} 40n {a*0.5312} 50n {a*0.6796}
+ 60n {a*0.8012} 64n {a*0.8415} 68n {a*0.8769} 72n {a*0.9075} 76n {a*0.9334} 80n {a*0.9548}
+ 84n {a*0.9717} 88n {a*0.9845} 92n {a*0.9933} 96n {a*0.9984} 100n {a*1.0000} 104n {a*0.9984}
+ 108n {a*0.9939} 112n {a*0.9867} 116n {a*0.9771} 120n {a*0.9653} 124n {a*0.9514} 128n {a*0.9359}
+ 132n {a*0.9188} 136n {a*0.9003} 140n {a*0.8807} 160n {a*0.7711} 180n {a*0.6541} 200n {a*0.5413}
+ 220n {a*0.4391} 240n {a*0.3503} 260n {a*0.2756} 280n {a*0.2142} 300n {a*0.1648} 350n {a*0.0825}
+ 400n {a*0.0397} 450n {a*0.0185} 500n {a*0.0084} 550n {a*0.0037} 600n {a*0.0016} 650n {a*0.0007}
+ 700n 0) td={delay}
.ends

* bias and the shaper baseline
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd 0 bias
Ebase base 0 vcm_sh 0 1

* one pulse a period from 0.5 us, the last period a 0.1 V step
Xpulse0 n1 base shaper_pulse a=0.02 delay={0*period+0.5u}
Xpulse1 n2 n1 shaper_pulse a=0.05 delay={1*period+0.5u}
Xpulse2 n3 n2 shaper_pulse a=0.1 delay={2*period+0.5u}
Xpulse3 n4 n3 shaper_pulse a=0.2 delay={3*period+0.5u}
Xpulse4 n5 n4 shaper_pulse a=0.3 delay={4*period+0.5u}
Xpulse5 n6 n5 shaper_pulse a=0.4 delay={5*period+0.5u}
Xpulse6 n7 n6 shaper_pulse a=1.5 delay={6*period+0.5u}
Vstep src n7 PWL(0 0 {7*period+0.5u} 0 {7*period+0.501u} 0.1 {7*period+0.8u} 0.1 {7*period+0.801u} 0)
Rsrc src in 100

* reset to 0.3 us, hold from 0.8 us to the period's end; the last period only tracks
Vreset reset_drive 0 PULSE(0 {vdd} 0 1n 1n 0.3u {period})
Vhold hold_drive 0 PWL(0 0 0.8u 0 0.801u {vdd} {period-2n} {vdd} {period-1n} 0 {period+0.8u} 0
+ {period+0.801u} {vdd} {2*period-2n} {vdd} {2*period-1n} 0 {2*period+0.8u} 0 {2*period+0.801u} {vdd}
+ {3*period-2n} {vdd} {3*period-1n} 0 {3*period+0.8u} 0 {3*period+0.801u} {vdd} {4*period-2n} {vdd}
+ {4*period-1n} 0 {4*period+0.8u} 0 {4*period+0.801u} {vdd} {5*period-2n} {vdd} {5*period-1n} 0
+ {5*period+0.8u} 0 {5*period+0.801u} {vdd} {6*period-2n} {vdd} {6*period-1n} 0 {6*period+0.8u} 0
+ {6*period+0.801u} {vdd} {7*period-2n} {vdd} {7*period-1n} 0)
Rreset reset_drive reset 1k
Rhold hold_drive hold 1k
Cload out 0 2p

* dut
xpeak_det in out hold reset ib_pd out vdd 0 peak_det

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(vcm_sh)
tran 0.5n 24u 0 1n
let input = v(in)
let output = v(out)
let baseline = v(vcm_sh)
linearize input output baseline
wrdata peak_det.txt input output baseline
.endc
.end
