model_blh: push and leak of the baseline holder, its hold capacitance and the vcm filter
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* parameters: the hold node and the follower output at their levels in the channel, sh_out
* swept about vcm_sh (bench.tcl sets the levels from the channel's operating point)
.param code=7 hold_level=0.35 fvf_level=0.9
.param tau_bit0={code - 2*floor(code/2)}
.param tau_bit1={floor(code/2) - 2*floor(code/4)}
.param tau_bit2={floor(code/4)}

* bias block for vcm_sh and the holder's current, and the code
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd 0 bias
Vtau0 tau0 0 {vdd*tau_bit0}
Vtau1 tau1 0 {vdd*tau_bit1}
Vtau2 tau2 0 {vdd*tau_bit2}

* dut: sense from a source offset from vcm_sh, hold held at its level through 1 GH for DC
* and fed by a test current for AC
Eoffset sense vcm_sh offset 0 1
Voffset offset 0 dc 0
Vhold hold_source 0 dc {hold_level}
Lhold hold_source hold 1g
Itest 0 hold dc 0 ac 0
xblh sense vcm_sh hold tau0 tau1 tau2 ib_blh vdd 0 blh

* Band-pass stage on the hold node as in the channel, its input at the follower's level.
* Its output has no load, because only its response at 100 Hz is read, and the peak
* detector would need gmin stepping at every point of the sweep.
Vfvf fvf_out 0 dc {fvf_level}
xbandpass fvf_out vsum vsum sh_out hold tau0 tau1 tau2 ib_bp vdd 0 bandpass

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(offset) i(vhold) v(hold) v(xbandpass.vcmf) v(sh_out)

* net current into the hold node against the offset of sh_out from vcm_sh
dc voffset -0.04 0.025 0.25m
let offset = v(offset)
let into_hold = i(vhold)
wrdata blh_curve.txt offset into_hold

* hold node, reference and sh_out for 1 A into the hold node
alter itest acmag=1
ac dec 20 100 10meg
let hold = v(hold)
let reference = v(xbandpass.vcmf)
let shaper = v(sh_out)
wrdata blh_ac.txt hold reference shaper
.endc
.end
