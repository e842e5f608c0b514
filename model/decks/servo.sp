model_servo: pull-back and leak of the baseline servo, its sink gain and hold capacitance
* include
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* parameters: the hold node and IN at their levels in the channel, csa_out swept about
* vref_csa (bench.tcl sets the levels from the channel's operating point)
.param hold_level=1.0 in_level=0.6

* bias block for vref_csa and the servo's current
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
xbias ibias ib_pre ib_fvf ib_bp ib_pd vref_csa vref_in vcm_sh ib_srv ib_blh vdd 0 bias

* dut: sense from a source offset from vref_csa, hold and gate held, sink at the IN level
Eoffset sense_ref vref_csa offset 0 1
Voffset offset 0 dc 0
Vsense sense sense_ref 0
Vhold hold 0 dc {hold_level} ac 0
Vgate gate 0 dc {hold_level}
Vsink sink 0 dc {in_level}
xservo sense vref_csa sink hold gate ib_srv vdd 0 servo

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* net current into the hold node against the offset of csa_out from vref_csa
dc voffset -0.08 0.08 0.5m
let offset = v(offset)
let into_hold = i(vhold)
wrdata servo_curve.txt offset into_hold

* sink current against the gate, 10 mV each way
op
let gate_v = v(gate)
echo "gate_v = $&gate_v"
let gate_low = gate_v - 0.01
let gate_high = gate_v + 0.01
dc vgate $&gate_low $&gate_high 1m
let gate = v(gate)
let sink = -i(vsink)
wrdata servo_sink.txt gate sink

* capacitance at the hold node at 10 kHz
alter vhold acmag=1
ac lin 1 10k 10k
let hold_f = imag(-i(vhold)) / (2 * pi * 10e3)
echo "hold_f = $&hold_f"
.endc
.end
