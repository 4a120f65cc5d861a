* trim_line.sp : line delay and bias currents at one trim code
* ============================================================================
.include header.sp
.include cells.spice
.option rshunt=1e12
.csparam stop={stop}
.csparam ceiling={ceiling}

* ---------------------------------------------------------------- supplies

* The bias chain has its own supply source, so its current is read apart
* from the line's.
Vdd   vdd   0 {vdd}
Vddb  vddb  0 {vdd}
Vss   vss   0 0
Vpd   pd    0 0
Vtrim0 trim0 0 {vdd * bit0}
Vtrim1 trim1 0 {vdd * bit1}
Vtrim2 trim2 0 {vdd * bit2}
Vin   in    0 pulse(0 {vdd} 50p 50p 50p 20n 40n)

* ---------------------------------------------------------------- bias, row and tap loads

Xbias pd trim0 trim1 trim2 vbn vbp vddb vss bias

* The self-biased reference also has a state with no current, which the
* operating point can fall into. The nodeset starts it near its working
* point; the start-up branch itself is proved in the start-up transients.
.nodeset v(xbias.x)=0.4 v(xbias.y)=0.8 v(xbias.p)=0.75 v(vbn)=0.45 v(vbp)=0.6

Xrow in vbp vbn vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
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

* ---------------------------------------------------------------- operating point

op
let reference_ua = @n.xbias.xmfollow.nsg13_lv_nmos[ids] * 1e6
let loop_ua = @n.xbias.xmsense.nsg13_lv_nmos[ids] * 1e6
let kick_ua = @n.xbias.xmkick.nsg13_lv_nmos[ids] * 1e6
let ibias_ua = @n.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let leg_ua = @n.xbias.xmleg.nsg13_lv_nmos[ids] * 1e6
let branches_ua = ibias_ua + leg_ua
let chain_ua = -i(vddb) * 1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vgs_v = v(xbias.x)
echo "vgs_v = $&vgs_v"
echo "reference_ua = $&reference_ua"
echo "loop_ua = $&loop_ua"
echo "kick_ua = $&kick_ua"
echo "ibias_ua = $&ibias_ua"
echo "branches_ua = $&branches_ua"
echo "chain_ua = $&chain_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"

* ---------------------------------------------------------------- transient

* The even taps fall on the conversion edge, tap 0 at the replica and tap
* 32 at the last stage. The run ends once tap 32 has crossed at the
* slowest code and corner of the study's window.
tran 1p $&stop 0 $&ceiling
let half = v(vdd)[0] / 2
meas tran tap0_s when v(t0)=half fall=1
meas tran tap32_s when v(t32)=half fall=1
let line_delay_ns = (tap32_s - tap0_s) * 1e9
let lsb_ps = line_delay_ns * 1000 / 32
echo "line_delay_ns = $&line_delay_ns"
echo "lsb_ps = $&lsb_ps"
.endc
.end
