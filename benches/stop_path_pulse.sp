* stop_path_pulse.sp : does a pulse of this width reach tap 1
* ============================================================================
.include header.sp
.include cells.spice
* 1 Gohm on every node, as in the stop path bench, where 1e12 left the
* samplers' latches without an operating point
.option rshunt=1e9
.csparam tstop={tstop}

* ---------------------------------------------------------------- supplies and inputs

Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vpd    pd    0 0
Vtrim0 trim0 0 {vdd * bit0}
Vtrim1 trim1 0 {vdd * bit1}
Vtrim2 trim2 0 {vdd * bit2}

* the pulse through two smallest inverters, as the IN buffers hand it on
Vsrc   src   0 pwl(0 0 {tin} 0 {tin + 30p} {vdd} {tin + width} {vdd} {tin + width + 30p} 0)
XMP1 s1 src vdd vdd sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN1 s1 src vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 in s1 vdd vdd sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN2 in s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---------------------------------------------------------------- bias, row and samplers

.nodeset v(xbias.x)=0.4 v(xbias.y)=0.8 v(xbias.p)=0.75 v(vbn)=0.45 v(vbp)=0.6
Xbias pd trim0 trim1 trim2 vbn vbp vdd vss bias
Xrow  in vbp vbn vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+     t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 buffer_row_32
Xs0 t0 vdd q0 qn0 vdd vss sampler
Xs1 t1 vdd q1 qn1 vdd vss sampler
Xs2 t2 vdd q2 qn2 vdd vss sampler
Xs3 t3 vdd q3 qn3 vdd vss sampler

.control
set num_threads=1
tran 1p $&tstop 0 4p
let half = v(vdd)[0] / 2
let peak_v = vecmax(v(t1))
let reached = peak_v gt half
echo "peak_v = $&peak_v"
echo "reached = $&reached"
.endc
.end
