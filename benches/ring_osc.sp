* ring_osc.sp
* ============================================================================
* ring_osc.sp : 31 schematic stages closed in a ring
* ============================================================================

* The run header sets the corner, temperature and the parameters below, and
* includes the stage cells. bias.sp holds the diode pair.
.include header.sp
.include bias.sp
.option rshunt=1e12
.param vdd=1.2
.param cload=2f
.csparam stop={stop}
.csparam ceiling={ceiling}
.csparam skip={skip}
.csparam cycles={cycles}

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ring
X0  r30  r0   t0   vbp vbn vdd vss stage
X1  r0   r1   t1   vbp vbn vdd vss stage
X2  r1   r2   t2   vbp vbn vdd vss stage
X3  r2   r3   t3   vbp vbn vdd vss stage
X4  r3   r4   t4   vbp vbn vdd vss stage
X5  r4   r5   t5   vbp vbn vdd vss stage
X6  r5   r6   t6   vbp vbn vdd vss stage
X7  r6   r7   t7   vbp vbn vdd vss stage
X8  r7   r8   t8   vbp vbn vdd vss stage
X9  r8   r9   t9   vbp vbn vdd vss stage
X10 r9   r10  t10  vbp vbn vdd vss stage
X11 r10  r11  t11  vbp vbn vdd vss stage
X12 r11  r12  t12  vbp vbn vdd vss stage
X13 r12  r13  t13  vbp vbn vdd vss stage
X14 r13  r14  t14  vbp vbn vdd vss stage
X15 r14  r15  t15  vbp vbn vdd vss stage
X16 r15  r16  t16  vbp vbn vdd vss stage
X17 r16  r17  t17  vbp vbn vdd vss stage
X18 r17  r18  t18  vbp vbn vdd vss stage
X19 r18  r19  t19  vbp vbn vdd vss stage
X20 r19  r20  t20  vbp vbn vdd vss stage
X21 r20  r21  t21  vbp vbn vdd vss stage
X22 r21  r22  t22  vbp vbn vdd vss stage
X23 r22  r23  t23  vbp vbn vdd vss stage
X24 r23  r24  t24  vbp vbn vdd vss stage
X25 r24  r25  t25  vbp vbn vdd vss stage
X26 r25  r26  t26  vbp vbn vdd vss stage
X27 r26  r27  t27  vbp vbn vdd vss stage
X28 r27  r28  t28  vbp vbn vdd vss stage
X29 r28  r29  t29  vbp vbn vdd vss stage
X30 r29  r30  t30  vbp vbn vdd vss stage

* sampler loads
C0  t0   0 {cload}
C1  t1   0 {cload}
C2  t2   0 {cload}
C3  t3   0 {cload}
C4  t4   0 {cload}
C5  t5   0 {cload}
C6  t6   0 {cload}
C7  t7   0 {cload}
C8  t8   0 {cload}
C9  t9   0 {cload}
C10 t10  0 {cload}
C11 t11  0 {cload}
C12 t12  0 {cload}
C13 t13  0 {cload}
C14 t14  0 {cload}
C15 t15  0 {cload}
C16 t16  0 {cload}
C17 t17  0 {cload}
C18 t18  0 {cload}
C19 t19  0 {cload}
C20 t20  0 {cload}
C21 t21  0 {cload}
C22 t22  0 {cload}
C23 t23  0 {cload}
C24 t24  0 {cload}
C25 t25  0 {cload}
C26 t26  0 {cload}
C27 t27  0 {cload}
C28 t28  0 {cload}
C29 t29  0 {cload}
C30 t30  0 {cload}

* bias decoupling, 0 F for the comparison with the line
Cbn  vbn vss {cdecap}
Cbp  vbp vdd {cdecap}

* Holding r0 low in the operating point leaves one edge in the ring, which
* starts it in its fundamental mode.
.ic v(r0)=0

.control
tran 1p $&stop 0 $&ceiling
let half = v(vdd)[0] / 2
let vbn_start = v(vbn)[0]
let vbp_start = v(vbp)[0]

* Periods between rising crossings of r0, with the bias averaged over each.
* A crossing that is not found keeps -1 and a failed average keeps -1, both
* of which the study rejects.
let rises = vector(skip + cycles + 1) * 0 - 1
let count = 0
while count < skip + cycles + 1
  let number = count + 1
  let crossing = -1
  meas tran crossing when v(r0)=half rise=$&number > /dev/null
  let rises[$&count] = crossing
  if count > 0
    let previous = rises[count - 1]
    let period = crossing - previous
    let vbn_mean = -1
    let vbp_mean = -1
    meas tran vbn_mean avg v(vbn) from=$&previous to=$&crossing > /dev/null
    meas tran vbp_mean avg v(vbp) from=$&previous to=$&crossing > /dev/null
    echo "period_$&count = $&period"
    echo "vbn_$&count = $&vbn_mean"
    echo "vbp_$&count = $&vbp_mean"
  end
  let count = count + 1
end

* results
echo "vbn_start = $&vbn_start"
echo "vbp_start = $&vbp_start"
.endc
.end
