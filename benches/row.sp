* row.sp : stage delays of the 32-stage row, both edges
* ============================================================================

.option rshunt=1e12
* 72 ps stage at tt, 27 C with the taps balanced on the schematic
* (run stage-study-20261223-0217)
.param ibias=8.20u
.param ratio=1.0
.param cload=2f

* ---------------------------------------------------------------- supplies

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vin  in  0 pulse(0 {vdd} 0 50p 50p 4.15n 20n)

* ---------------------------------------------------------------- bias

* quarter-width diodes of the starving devices
Ibias vdd vbn {ibias}
XMBN  vbn vbn vss vss sg13_lv_nmos w=1.5u         l=0.895u ng=1
XMBM  vbp vbn vss vss sg13_lv_nmos w={1.5u*ratio} l=0.895u ng=1
XMBP  vbp vbp vdd vdd sg13_lv_pmos w=3u           l=0.895u ng=1

* ---------------------------------------------------------------- row and sampler loads

Xdut in vbp vbn vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 buffer_row_32

C0  t0  0 {cload}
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

* ---------------------------------------------------------------- transient

* On the extracted row at tt, 27 C a 4 ps step moved the mean stage by 0.027 ps
* and the tap spread by 0.006 points against a 2 ps step, at 54 % of its cost
* (run rowdocs-rerun-20261223).
* Every switching stage kicks VBN and VBP, so a second edge in the line
* moves the first edge's stages. The falling input edge therefore waits
* until the rising edge has left the second end stage. At most 110 ps a
* stage at ss, -40 C gives 38 x 110 ps = 4.18 ns for the whole row and
* 36 x 110 ps = 3.96 ns up to tap 32, so the input crosses mid-rail at
* 0.025 ns and 4.225 ns and the window ends after 4.225 + 3.96 = 8.19 ns.
tran 1p 8.2n 0 4p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* ---------------------------------------------------------------- tap crossings

* The three lead stages invert ahead of the replica, so a rising input starts a
* conversion: stage 1's input rises, odd taps rise and even taps fall. Each
* tap is timed in its own direction, and a tap that moves the wrong way is
* either missing or out of order.
* The measures write to /dev/null to keep their results out of the figures.
let first = vector(33) * 0 - 1
let second = vector(33) * 0 - 1
let missing = 0
set lead = fall
set trail = rise
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let crossing = -1
  meas tran crossing when v(t$k)=half $lead=1 > /dev/null
  let first[$k] = crossing
  if crossing < 0
    let missing = missing + 1
  end

  let crossing = -1
  meas tran crossing when v(t$k)=half $trail=1 > /dev/null
  let second[$k] = crossing
  if crossing < 0
    let missing = missing + 1
  end

  set swap = $lead
  set lead = $trail
  set trail = $swap
end

* ---------------------------------------------------------------- figures

* Any missing crossing, or a line that runs backwards, fails the row at
* 100 % instead of dividing by a mean that means nothing. The stage delay is
* then left out rather than printed as a number that was never measured.
let stage = -1
let tap_spread = 100
let edge_spread = 100
let spread_rising = 100
let spread_falling = 100
let imbalance = 100
if missing = 0
  let rising = first[1,32] - first[0,31]
  let falling = second[1,32] - second[0,31]
  if vecmin(rising) > 0
    if vecmin(falling) > 0
      let both = (rising + falling) / 2
      let mean_both = mean(both)
      let stage = mean_both * 1e12
      let tap_spread = vecmax(abs(both - mean_both)) / mean_both * 100

      let mean_rising = mean(rising)
      let mean_falling = mean(falling)
      let spread_rising = vecmax(abs(rising - mean_rising)) / mean_rising * 100
      let spread_falling = vecmax(abs(falling - mean_falling)) / mean_falling * 100
      let edge_spread = spread_rising
      if spread_falling > spread_rising
        let edge_spread = spread_falling
      end

      * odd stages are the even entries, counting from stage 1
      let index = vector(32)
      let odd = 1 - 2 * (index / 2 - floor(index / 2))
      let even = 1 - odd
      let imbalance_rising = abs(mean(rising * odd) - mean(rising * even)) * 2 / mean_rising * 100
      let imbalance_falling = abs(mean(falling * odd) - mean(falling * even)) * 2 / mean_falling * 100
      let imbalance = imbalance_rising
      if imbalance_falling > imbalance_rising
        let imbalance = imbalance_falling
      end
    end
  end
end

if stage > 0
  echo "stage_ps = $&stage"
end
echo "tap_spread_pct = $&tap_spread"
echo "edge_spread_pct = $&edge_spread"
echo "conversion_spread_pct = $&spread_rising"
echo "trailing_spread_pct = $&spread_falling"
echo "edge_imbalance_pct = $&imbalance"
echo "missing_taps = $&missing"
.endc
.end
