* stage_fault.sp
* ============================================================================
* stage_fault.sp : 32-stage line with a marked stage 17
* ============================================================================

* stage_fault is the stage with its starving nfet at the header's wfault,
* which equals the nominal width in the reference run.
.include header.sp
.include bias.sp
.option rshunt=1e12
.param vdd=1.2
.param cload=2f
.csparam stop={stop}
.csparam ceiling={ceiling}

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* IN rises at the start of a conversion, so every odd stage's output falls
Vin  in  0 pwl(0 0 100p 0 120p {vdd})

* lead stages, replica, line and end stages
XL1  in   la1  tl1  vbp vbn vdd vss stage
XL2  la1  la2  tl2  vbp vbn vdd vss stage
XL3  la2  la3  tl3  vbp vbn vdd vss stage
X0   la3  l0   t0   vbp vbn vdd vss stage
X1   l0   l1   t1   vbp vbn vdd vss stage
X2   l1   l2   t2   vbp vbn vdd vss stage
X3   l2   l3   t3   vbp vbn vdd vss stage
X4   l3   l4   t4   vbp vbn vdd vss stage
X5   l4   l5   t5   vbp vbn vdd vss stage
X6   l5   l6   t6   vbp vbn vdd vss stage
X7   l6   l7   t7   vbp vbn vdd vss stage
X8   l7   l8   t8   vbp vbn vdd vss stage
X9   l8   l9   t9   vbp vbn vdd vss stage
X10  l9   l10  t10  vbp vbn vdd vss stage
X11  l10  l11  t11  vbp vbn vdd vss stage
X12  l11  l12  t12  vbp vbn vdd vss stage
X13  l12  l13  t13  vbp vbn vdd vss stage
X14  l13  l14  t14  vbp vbn vdd vss stage
X15  l14  l15  t15  vbp vbn vdd vss stage
X16  l15  l16  t16  vbp vbn vdd vss stage
X17  l16  l17  t17  vbp vbn vdd vss stage_fault
X18  l17  l18  t18  vbp vbn vdd vss stage
X19  l18  l19  t19  vbp vbn vdd vss stage
X20  l19  l20  t20  vbp vbn vdd vss stage
X21  l20  l21  t21  vbp vbn vdd vss stage
X22  l21  l22  t22  vbp vbn vdd vss stage
X23  l22  l23  t23  vbp vbn vdd vss stage
X24  l23  l24  t24  vbp vbn vdd vss stage
X25  l24  l25  t25  vbp vbn vdd vss stage
X26  l25  l26  t26  vbp vbn vdd vss stage
X27  l26  l27  t27  vbp vbn vdd vss stage
X28  l27  l28  t28  vbp vbn vdd vss stage
X29  l28  l29  t29  vbp vbn vdd vss stage
X30  l29  l30  t30  vbp vbn vdd vss stage
X31  l30  l31  t31  vbp vbn vdd vss stage
X32  l31  l32  t32  vbp vbn vdd vss stage
XE1  l32  le1  te1  vbp vbn vdd vss stage
XE2  le1  le2  te2  vbp vbn vdd vss stage

* sampler loads, from the replica's tap on
C0   t0   0 {cload}
C1   t1   0 {cload}
C2   t2   0 {cload}
C3   t3   0 {cload}
C4   t4   0 {cload}
C5   t5   0 {cload}
C6   t6   0 {cload}
C7   t7   0 {cload}
C8   t8   0 {cload}
C9   t9   0 {cload}
C10  t10  0 {cload}
C11  t11  0 {cload}
C12  t12  0 {cload}
C13  t13  0 {cload}
C14  t14  0 {cload}
C15  t15  0 {cload}
C16  t16  0 {cload}
C17  t17  0 {cload}
C18  t18  0 {cload}
C19  t19  0 {cload}
C20  t20  0 {cload}
C21  t21  0 {cload}
C22  t22  0 {cload}
C23  t23  0 {cload}
C24  t24  0 {cload}
C25  t25  0 {cload}
C26  t26  0 {cload}
C27  t27  0 {cload}
C28  t28  0 {cload}
C29  t29  0 {cload}
C30  t30  0 {cload}
C31  t31  0 {cload}
C32  t32  0 {cload}

.control
set num_threads=1
tran 1p $&stop 0 $&ceiling
let half = v(vdd)[0] / 2
let vbn_v = v(vbn)[0]
let vbp_v = v(vbp)[0]

* conversion edge only. A crossing that is not found keeps -1, which the
* study rejects.
foreach node l0 l2 l4 l6 l8 l10 l12 l14 l16 l18 l20 l22 l24 l26 l28 l30 l32 t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
  let lead = -1
  meas tran lead when v($node)=half rise=1
  echo "lead_$node = $&lead"
end
foreach node l1 l3 l5 l7 l9 l11 l13 l15 l17 l19 l21 l23 l25 l27 l29 l31 t0 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32
  let lead = -1
  meas tran lead when v($node)=half fall=1
  echo "lead_$node = $&lead"
end

* results
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc
.end
