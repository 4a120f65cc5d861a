* conversion.sp : whole conversions on a 500 MHz CLK, with a hit in the dead time
* ============================================================================
.include header.sp
.include stop_path_circuit.sp

* ---------------------------------------------------------------- inputs

* CLK rises at 0.2 ns and every 2 ns after. The first hit is converted on
* the edge at 2.2 ns, the second falls inside the dead time and must be
* ignored, and the third is converted on the edge at 14.2 ns.
Vpd  pd  0 0
Vclk clk 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
Vhit hit 0 pwl(0 0 {thit1} 0 {thit1 + 30p} {vdd} {thit1 + 1n} {vdd} {thit1 + 1n + 30p} 0
+ {thit2} 0 {thit2 + 30p} {vdd} {thit2 + 1n} {vdd} {thit2 + 1n + 30p} 0
+ {thit3} 0 {thit3 + 30p} {vdd} {thit3 + 1n} {vdd} {thit3 + 1n + 30p} 0)
.csparam tstop={tstop}

.control
set num_threads=1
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

* first conversion
meas tran hit1_s when v(hit)=half rise=1
meas tran stop1_s when v(stop)=half rise=1
meas tran eval1_s when v(evaln)=half fall=1
meas tran latch1_s when v(latch)=half fall=1
meas tran valid1_s when v(valid)=half rise=1
meas tran clear1_s when v(xres.clear)=half rise=1
meas tran stopend1_s when v(stop)=half fall=1
meas tran validend1_s when v(valid)=half fall=1
meas tran release1_s when v(xres.clear)=half fall=1

* second and third hits, and the stops that follow
meas tran hit2_s when v(hit)=half rise=2
meas tran hit3_s when v(hit)=half rise=3
meas tran stop2_s when v(stop)=half rise=2
meas tran valid2_s when v(valid)=half rise=2
let latch_s = latch1_s
let ones_latch = 0
meas tran bit1_latch find v(q1) at=$&latch_s
meas tran bit2_latch find v(qn2) at=$&latch_s
meas tran bit3_latch find v(q3) at=$&latch_s
meas tran bit4_latch find v(qn4) at=$&latch_s
meas tran bit5_latch find v(q5) at=$&latch_s
meas tran bit6_latch find v(qn6) at=$&latch_s
meas tran bit7_latch find v(q7) at=$&latch_s
meas tran bit8_latch find v(qn8) at=$&latch_s
meas tran bit9_latch find v(q9) at=$&latch_s
meas tran bit10_latch find v(qn10) at=$&latch_s
meas tran bit11_latch find v(q11) at=$&latch_s
meas tran bit12_latch find v(qn12) at=$&latch_s
meas tran bit13_latch find v(q13) at=$&latch_s
meas tran bit14_latch find v(qn14) at=$&latch_s
meas tran bit15_latch find v(q15) at=$&latch_s
meas tran bit16_latch find v(qn16) at=$&latch_s
meas tran bit17_latch find v(q17) at=$&latch_s
meas tran bit18_latch find v(qn18) at=$&latch_s
meas tran bit19_latch find v(q19) at=$&latch_s
meas tran bit20_latch find v(qn20) at=$&latch_s
meas tran bit21_latch find v(q21) at=$&latch_s
meas tran bit22_latch find v(qn22) at=$&latch_s
meas tran bit23_latch find v(q23) at=$&latch_s
meas tran bit24_latch find v(qn24) at=$&latch_s
meas tran bit25_latch find v(q25) at=$&latch_s
meas tran bit26_latch find v(qn26) at=$&latch_s
meas tran bit27_latch find v(q27) at=$&latch_s
meas tran bit28_latch find v(qn28) at=$&latch_s
meas tran bit29_latch find v(q29) at=$&latch_s
meas tran bit30_latch find v(qn30) at=$&latch_s
meas tran bit31_latch find v(q31) at=$&latch_s
meas tran bit32_latch find v(qn32) at=$&latch_s
let ones_latch = ones_latch + (bit1_latch gt half)
let ones_latch = ones_latch + (bit2_latch gt half)
let ones_latch = ones_latch + (bit3_latch gt half)
let ones_latch = ones_latch + (bit4_latch gt half)
let ones_latch = ones_latch + (bit5_latch gt half)
let ones_latch = ones_latch + (bit6_latch gt half)
let ones_latch = ones_latch + (bit7_latch gt half)
let ones_latch = ones_latch + (bit8_latch gt half)
let ones_latch = ones_latch + (bit9_latch gt half)
let ones_latch = ones_latch + (bit10_latch gt half)
let ones_latch = ones_latch + (bit11_latch gt half)
let ones_latch = ones_latch + (bit12_latch gt half)
let ones_latch = ones_latch + (bit13_latch gt half)
let ones_latch = ones_latch + (bit14_latch gt half)
let ones_latch = ones_latch + (bit15_latch gt half)
let ones_latch = ones_latch + (bit16_latch gt half)
let ones_latch = ones_latch + (bit17_latch gt half)
let ones_latch = ones_latch + (bit18_latch gt half)
let ones_latch = ones_latch + (bit19_latch gt half)
let ones_latch = ones_latch + (bit20_latch gt half)
let ones_latch = ones_latch + (bit21_latch gt half)
let ones_latch = ones_latch + (bit22_latch gt half)
let ones_latch = ones_latch + (bit23_latch gt half)
let ones_latch = ones_latch + (bit24_latch gt half)
let ones_latch = ones_latch + (bit25_latch gt half)
let ones_latch = ones_latch + (bit26_latch gt half)
let ones_latch = ones_latch + (bit27_latch gt half)
let ones_latch = ones_latch + (bit28_latch gt half)
let ones_latch = ones_latch + (bit29_latch gt half)
let ones_latch = ones_latch + (bit30_latch gt half)
let ones_latch = ones_latch + (bit31_latch gt half)
let ones_latch = ones_latch + (bit32_latch gt half)

let stop_ns = (stop1_s - hit1_s) * 1e9
let eval_ns = (eval1_s - stop1_s) * 1e9
let latch_ns = (latch1_s - stop1_s) * 1e9
let valid_ns = (valid1_s - stop1_s) * 1e9
let clear_ns = (clear1_s - stop1_s) * 1e9
let stop_end_ns = (stopend1_s - stop1_s) * 1e9
let valid_end_ns = (validend1_s - stop1_s) * 1e9
let dead_ns = (release1_s - hit1_s) * 1e9
let ignored = (hit2_s gt stop1_s) * (hit2_s lt release1_s) * (stop2_s gt hit3_s)
let second_ns = (stop2_s - hit3_s) * 1e9
echo "stop_ns = $&stop_ns"
echo "eval_ns = $&eval_ns"
echo "latch_ns = $&latch_ns"
echo "valid_ns = $&valid_ns"
echo "clear_ns = $&clear_ns"
echo "stop_end_ns = $&stop_end_ns"
echo "valid_end_ns = $&valid_end_ns"
echo "dead_ns = $&dead_ns"
echo "ignored = $&ignored"
echo "second_ns = $&second_ns"
echo "ones = $&ones_latch"
.endc
.end
