* Channel bench sources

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

* reset released, then hold asserted, 1 ns edges; both low at the
* operating point of .ac and .noise, so that the detector tracks there
Vreset reset_drive 0 dc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
Vhold hold_drive 0 dc 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {vdd})
Rreset reset_drive reset 1k
Rhold hold_drive hold 1k

* SiPM: npe x 160 fC, 1 ns rise, 2 ns decay, 320 pF behind 50 Ohm
Irise cath sipm EXP(0 {npe*160u} {tq} 1n 1 1)
Ifall sipm cath EXP(0 {npe*160u} {tq} 2n 1 1)
Cd sipm cath 320p
Rs sipm in 50
Vcath cath 0 0

* next stage
Cload out 0 2p
