* bias_settle.sp : VBN and VBP settling after PD falls or VDD ramps
* ============================================================================
.include header.sp
.include cells.spice
.option rshunt=1e12
.csparam stop={stop}
.csparam ceiling={ceiling}
.csparam release={release}
.csparam late={late}

* ---------------------------------------------------------------- supplies

* With ramp = 1 VDD rises from 0 V over the ramp time with PD high and
* held there. With ramp = 0 VDD is on and PD falls at the release time.
Vdd   vdd   0 pwl(0 {vdd * (1 - ramp)} {release} {vdd * (1 - ramp)} {release + rise} {vdd})
Vss   vss   0 0
Epd   pd    0 vol='ramp > 0.5 ? v(vdd) : (time < {release} ? {vdd} : max(0, {vdd} * (1 - (time - {release}) / {fall})))'
Etrim0 trim0 0 vol='v(vdd) * {bit0}'
Etrim1 trim1 0 vol='v(vdd) * {bit1}'
Etrim2 trim2 0 vol='v(vdd) * {bit2}'

* ---------------------------------------------------------------- bias and row

* The row is held at rest, so it adds only its gate loads.
Xbias pd trim0 trim1 trim2 vbn vbp vdd vss bias
Xrow vss vbp vbn vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 buffer_row_32

* Replicas of one starving nfet and one starving pfet, drains held at VDD/2,
* read the starving currents. Their settling is what a hit after the hold
* sees, since 1 % of VBP is several percent of the pfet current. The two
* currents are carried as node voltages in uA.
Emid  mid  0 vol='v(vdd) / 2'
Vnprobe mid dn 0
Vpprobe dp  mid 0
XMNR  dn vbn vss vss sg13_lv_nmos w={w_starving_n} l={l_diode} ng=2
XMPR  dp vbp vdd vdd sg13_lv_pmos w={w_starving_p} l={l_diode} ng=2
Bnua  nua  0 v=i(vnprobe) * 1e6
Bpua  pua  0 v=i(vpprobe) * 1e6

.control
set num_threads=1
tran 10p $&stop 0 $&ceiling
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let vbp_final = v(vbp)[length(v(vbp)) - 1]
let vdd_final = v(vdd)[length(v(vdd)) - 1]

* ---------------------------------------------------------------- settling

* The last crossings of the two edges of the 1 % band around the final
* value; an edge that is never crossed keeps -1. Where the final value lies
* within 0.1 V of ground the band is 1 % of VDD. The value at the release
* and one late in the run let the study tell a node that never left the
* band from one that never reached it.
foreach node vbn vbp nua pua
  let final = v($node)[length(v($node)) - 1]
  let band = 0.01 * final
  if final < 0.1
    let band = 0.01 * vdd_final
  end
  let low = final - band
  let high = final + band
  let below = -1
  let above = -1
  meas tran below when v($node)=low cross=last
  meas tran above when v($node)=high cross=last
  meas tran start find v($node) at=$&release
  meas tran later find v($node) at=$&late
  echo "start_v_$node = $&start"
  echo "late_v_$node = $&later"
  echo "below_s_$node = $&below"
  echo "above_s_$node = $&above"
  echo "final_v_$node = $&final"
end
.endc
.end
