* tdc_conversion.sp : power-up, start-up hold and three conversions of the top
* ============================================================================
* With 1e12 the operating point of the samplers' latches found no solution;
* 1 Gohm on every node moves no edge that the deck times.
.option rshunt=1e9

* calibrated code at tt, 27 C (run trim-study-20261223-0910)
.param bit0=1
.param bit1=1
.param bit2=0

* VDD ramps with PD high, PD falls once VDD is up, and CLK runs from the end
* of the ramp. Hit k comes interval k before CLK edge number edge k, which
* lies after the hold of 2^9 CLK periods.
.param ramp_start=1n
.param ramp=10n
.param release=15n
.param clock_start=12n
.param period=2n
.param edge1=530
.param edge2=540
.param edge3=550
.param interval1=0.45n
.param interval2=1.15n
.param interval3=1.85n
.param read_after=4n
.param tmax=4p
.param thit1={clock_start + edge1 * period - interval1}
.param thit2={clock_start + edge2 * period - interval2}
.param thit3={clock_start + edge3 * period - interval3}
.param tstop={clock_start + edge3 * period + read_after}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam release={release}
.csparam vdd_half={vdd / 2}
.csparam tedge1={clock_start + edge1 * period + 12.5p}
.csparam tedge2={clock_start + edge2 * period + 12.5p}
.csparam tedge3={clock_start + edge3 * period + 12.5p}

* ---------------------------------------------------------------- supplies and inputs

* Every input follows the ramp, so no pin is driven above VDD. Source edges
* take 25 ps and CLK stays high for 975 ps, so that no gap between two
* corners of a source is a whole number and a half of the 4 ps step. With
* 30 ps edges and 970 ps high, a quiet stretch of 4 ps steps ended 1e-20 s
* short of a CLK corner, and the run stopped with a time step too small.
Vdd   vdd   0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
Vss   vss   0 0
Vpd   pd    0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd} {release} {vdd} {release + 100p} 0)
Vtrim0 trim0 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd * bit0})
Vtrim1 trim1 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd * bit1})
Vtrim2 trim2 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd * bit2})
Vclk  clk   0 pulse(0 {vdd} {clock_start} 25p 25p 975p {period})
Vhit  hit   0 pwl(0 0 {thit1} 0 {thit1 + 25p} {vdd} {thit1 + 1n} {vdd} {thit1 + 1n + 25p} 0
+ {thit2} 0 {thit2 + 25p} {vdd} {thit2 + 1n} {vdd} {thit2 + 1n + 25p} 0
+ {thit3} 0 {thit3 + 25p} {vdd} {thit3 + 1n} {vdd} {thit3 + 1n + 25p} 0)

* ---------------------------------------------------------------- block

Xdut hit clk trim0 trim1 trim2 pd code0 code1 code2 code3 code4 code5 valid stop vdd vss tdc

* outputs into a small load each
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Cvalid valid 0 5f
Cstop  stop  0 5f

.control
set num_threads=1
tran 1p $&tstop 0 $&tmax
let half = vdd_half

* ---------------------------------------------------------------- start-up

let simulated_ns = tstop * 1e9
echo "simulated_ns = $&simulated_ns"
meas tran done_s when v(xdut.xres.done)=half rise=1
let hold_ns = (done_s - release) * 1e9
echo "hold_ns = $&hold_ns"
meas tran hit1_s when v(hit)=half rise=1
meas tran vbn_v find v(xdut.vbn) at=$&hit1_s
meas tran vbp_v find v(xdut.vbp) at=$&hit1_s
meas tran valid_v find v(valid) at=$&hit1_s
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "valid_v = $&valid_v"

* ---------------------------------------------------------------- conversions

* Each conversion's STOP, VALID, CODE and thermometer word, read 100 ps
* after VALID rises, while the samplers hold the word.
meas tran hit2_s when v(hit)=half rise=2
meas tran hit3_s when v(hit)=half rise=3
meas tran stop1_s when v(stop)=half rise=1
meas tran stop2_s when v(stop)=half rise=2
meas tran stop3_s when v(stop)=half rise=3
meas tran valid1_s when v(valid)=half rise=1
meas tran valid2_s when v(valid)=half rise=2
meas tran valid3_s when v(valid)=half rise=3
let interval1_ps = (tedge1 - hit1_s) * 1e12
let interval2_ps = (tedge2 - hit2_s) * 1e12
let interval3_ps = (tedge3 - hit3_s) * 1e12
let stop1_ps = (stop1_s - tedge1) * 1e12
let stop2_ps = (stop2_s - tedge2) * 1e12
let stop3_ps = (stop3_s - tedge3) * 1e12
let valid1_ps = (valid1_s - stop1_s) * 1e12
let valid2_ps = (valid2_s - stop2_s) * 1e12
let valid3_ps = (valid3_s - stop3_s) * 1e12
echo "interval1_ps = $&interval1_ps"
echo "interval2_ps = $&interval2_ps"
echo "interval3_ps = $&interval3_ps"
echo "stop1_ps = $&stop1_ps"
echo "stop2_ps = $&stop2_ps"
echo "stop3_ps = $&stop3_ps"
echo "valid1_ps = $&valid1_ps"
echo "valid2_ps = $&valid2_ps"
echo "valid3_ps = $&valid3_ps"

* A level is set out of range first, so a failed read is never taken for
* the level of the bit before it.
let read_s = valid1_s + 100p
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=$&read_s
  echo "code1_b$bit = $&level"
end
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let level = -1
  meas tran level find v(xdut.t$tap) at=$&read_s
  echo "word1_t$tap = $&level"
end

let read_s = valid2_s + 100p
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=$&read_s
  echo "code2_b$bit = $&level"
end
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let level = -1
  meas tran level find v(xdut.t$tap) at=$&read_s
  echo "word2_t$tap = $&level"
end

let read_s = valid3_s + 100p
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=$&read_s
  echo "code3_b$bit = $&level"
end
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let level = -1
  meas tran level find v(xdut.t$tap) at=$&read_s
  echo "word3_t$tap = $&level"
end
.endc
.end
