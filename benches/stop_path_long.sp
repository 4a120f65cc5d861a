* stop_path_long.sp : one conversion of a long interval, every edge timed
* ============================================================================
.include header.sp
.include stop_path_circuit.sp

* one hit and one CLK edge
Vpd    pd    0 0
Vhit   hit   0 pwl(0 0 {thit} 0 {thit + 30p} {vdd})
Vclk   clk   0 pwl(0 0 {tclk} 0 {tclk + 30p} {vdd})
.csparam tstop={tstop}

.control
set num_threads=1

* ---------------------------------------------------------------- transient

tran 1p $&tstop 0 4p
let half = v(vdd)[0] / 2

* start states
let done_v = v(xres.done)[0]
let arm_v = v(xres.arm)[0]
let start_v = v(xres.start)[0]
let stop_v = v(xres.stopq)[0]
echo "done_v = $&done_v"
echo "arm_v = $&arm_v"
echo "start_v = $&start_v"
echo "stop_v = $&stop_v"

* edges
meas tran hit_s when v(hit)=half rise=1
meas tran clk_s when v(clk)=half rise=1
meas tran arm_s when v(xres.arm)=half rise=1
meas tran gate_s when v(xres.gckn)=half fall=1
meas tran stop_s when v(xres.stopq)=half rise=1
meas tran start_s when v(xres.start)=half rise=1
meas tran in_s when v(in)=half rise=1
meas tran in_end_s when v(in)=half fall=1
meas tran tap0_s when v(t0)=half fall=1
meas tran tap1_s when v(t1)=half rise=1
meas tran tap1_end_s when v(t1)=half fall=1
meas tran tap3_s when v(t3)=half rise=1
meas tran tap32_s when v(t32)=half fall=1
meas tran clock1_s when v(sck0)=half fall=1
meas tran clock32_s when v(sck7)=half fall=1
meas tran valid_s when v(valid)=half rise=1
meas tran clear_s when v(xres.clear)=half rise=1
meas tran eval_s when v(evaln)=half fall=1
meas tran latch_s when v(latch)=half fall=1
meas tran rest_s when v(xrow.l37)=half fall=1

* times from the edges that start them
let interval_ps = (clk_s - hit_s) * 1e12
let lead_ps = (tap1_s - hit_s) * 1e12
let lead3_ps = (tap3_s - hit_s) * 1e12
let clock_ps = (clock1_s - clk_s) * 1e12
let trail_ps = (tap1_end_s - clock1_s) * 1e12
let line_delay_ns = (tap32_s - tap0_s) * 1e9
let lsb_ps = line_delay_ns * 1000 / 32
let stop_ps = (stop_s - clk_s) * 1e12
let arm_ps = (arm_s - hit_s) * 1e12
let gate_ps = (gate_s - clk_s) * 1e12
let in_ps = (in_s - hit_s) * 1e12
let in_end_ps = (in_end_s - clk_s) * 1e12
let skew_ps = (clock32_s - clock1_s) * 1e12
let valid_ns = (valid_s - stop_s) * 1e9
let clear_ns = (clear_s - stop_s) * 1e9
let eval_ns = (eval_s - stop_s) * 1e9
let latch_ns = (latch_s - stop_s) * 1e9
let rest_ns = (rest_s - stop_s) * 1e9
let valid_after_latch_ps = (valid_s - latch_s) * 1e12
let clear_after_rest_ps = (clear_s - rest_s) * 1e12
let clear_after_clock_ps = (clear_s - clk_s - 2n) * 1e12
echo "interval_ps = $&interval_ps"
echo "lead_ps = $&lead_ps"
echo "lead3_ps = $&lead3_ps"
echo "clock_ps = $&clock_ps"
echo "trail_ps = $&trail_ps"
echo "line_delay_ns = $&line_delay_ns"
echo "lsb_ps = $&lsb_ps"
echo "stop_ps = $&stop_ps"
echo "arm_ps = $&arm_ps"
echo "gate_ps = $&gate_ps"
echo "in_ps = $&in_ps"
echo "in_end_ps = $&in_end_ps"
echo "skew_ps = $&skew_ps"
echo "valid_ns = $&valid_ns"
echo "clear_ns = $&clear_ns"
echo "eval_ns = $&eval_ns"
echo "latch_ns = $&latch_ns"
echo "rest_ns = $&rest_ns"
echo "valid_after_latch_ps = $&valid_after_latch_ps"
echo "clear_after_rest_ps = $&clear_after_rest_ps"
echo "clear_after_clock_ps = $&clear_after_clock_ps"

* thermometer word at the end: odd samplers give Q, even ones QN
let last = length(time) - 1
let ones = 0
let ones = ones + (v(q1)[last] gt half)
let ones = ones + (v(qn2)[last] gt half)
let ones = ones + (v(q3)[last] gt half)
let ones = ones + (v(qn4)[last] gt half)
let ones = ones + (v(q5)[last] gt half)
let ones = ones + (v(qn6)[last] gt half)
let ones = ones + (v(q7)[last] gt half)
let ones = ones + (v(qn8)[last] gt half)
let ones = ones + (v(q9)[last] gt half)
let ones = ones + (v(qn10)[last] gt half)
let ones = ones + (v(q11)[last] gt half)
let ones = ones + (v(qn12)[last] gt half)
let ones = ones + (v(q13)[last] gt half)
let ones = ones + (v(qn14)[last] gt half)
let ones = ones + (v(q15)[last] gt half)
let ones = ones + (v(qn16)[last] gt half)
let ones = ones + (v(q17)[last] gt half)
let ones = ones + (v(qn18)[last] gt half)
let ones = ones + (v(q19)[last] gt half)
let ones = ones + (v(qn20)[last] gt half)
let ones = ones + (v(q21)[last] gt half)
let ones = ones + (v(qn22)[last] gt half)
let ones = ones + (v(q23)[last] gt half)
let ones = ones + (v(qn24)[last] gt half)
let ones = ones + (v(q25)[last] gt half)
let ones = ones + (v(qn26)[last] gt half)
let ones = ones + (v(q27)[last] gt half)
let ones = ones + (v(qn28)[last] gt half)
let ones = ones + (v(q29)[last] gt half)
let ones = ones + (v(qn30)[last] gt half)
let ones = ones + (v(q31)[last] gt half)
let ones = ones + (v(qn32)[last] gt half)
echo "ones = $&ones"
.endc
.end
