* row.sp : per-stage delay of the extracted 32-stage buffer row
* ============================================================================

.option rshunt=1e12
.param vbn=0.9
.param cload=2f

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vbn  vbn 0 {vbn}
Vin  in  0 pulse(0 {vdd} 0.2n 20p 20p 20n 40n)

* device under test and sampler loads
Xdut in vbn vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 buffer_row_32

C1  t1  0 {cload}
C2  t2  0 {cload}
C3  t3  0 {cload}
C4  t4  0 {cload}
C5  t5  0 {cload}
C6  t6  0 {cload}
C7  t7  0 {cload}
C8  t8  0 {cload}
C9  t9  0 {cload}
C10 t10 0 {cload}
C11 t11 0 {cload}
C12 t12 0 {cload}
C13 t13 0 {cload}
C14 t14 0 {cload}
C15 t15 0 {cload}
C16 t16 0 {cload}
C17 t17 0 {cload}
C18 t18 0 {cload}
C19 t19 0 {cload}
C20 t20 0 {cload}
C21 t21 0 {cload}
C22 t22 0 {cload}
C23 t23 0 {cload}
C24 t24 0 {cload}
C25 t25 0 {cload}
C26 t26 0 {cload}
C27 t27 0 {cload}
C28 t28 0 {cload}
C29 t29 0 {cload}
C30 t30 0 {cload}
C31 t31 0 {cload}
C32 t32 0 {cload}

.control
set num_threads=1

* A 2 ps step moves no crossing by more than 0.25 ps against a 1 ps step, and
* 3.6 ns holds 33 stages at ss, -40 C with about 0.4 ns to spare.
tran 1p 3.6n 0 2p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* starved edge: the line rises, so every tap falls. The replica's tap has no
* sampler load, so the first stage is timed from the first labelled tap.
let count = 0
let missing = 0
let total = 0
let slowest = 0
let fastest = 1
let previous = -1
meas tran previous when v(t1)=half fall=1
if previous < 0
  let missing = 1
end
foreach tap t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
  let crossing = -1
  meas tran crossing when v($tap)=half fall=1
  if crossing < 0
    let missing = missing + 1
  else
    let delay = crossing - previous
    let total = total + delay
    let count = count + 1
    if delay > slowest
      let slowest = delay
    end
    if delay < fastest
      let fastest = delay
    end
    let previous = crossing
  end
end

* results
let mean = total / count
let high = (slowest - mean) / mean * 100
let low = (mean - fastest) / mean * 100
let spread = high
if low > high
  let spread = low
end

* a tap that never falls is a whole stage missing
if missing > 0
  let spread = 100
end
let stage = mean * 1e12
echo "stage_ps = $&stage"
echo "tap_spread_pct = $&spread"
echo "missing_taps = $&missing"
.endc
.end
