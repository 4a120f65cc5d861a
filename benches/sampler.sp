* sampler.sp : one sampler capture on its own tap and stop-tree edge
* ============================================================================
.include header.sp
.include cells.spice
.option rshunt=1e12
.csparam tcheck={tcheck}
.csparam tend={tend}
.csparam stop={stop}
.csparam ceiling={ceiling}
.csparam returns={returns}
.csparam output={output}

.subckt inv a y vdd vss wn=0.3u wp=0.46u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* ---------------------------------------------------------------- supplies and bias

Vdd    vdd   0 {vdd}
Vddb   vddb  0 {vdd}
Vss    vss   0 0
Vpd    pd    0 0
Vtrim0 trim0 0 {vdd * bit0}
Vtrim1 trim1 0 {vdd * bit1}
Vtrim2 trim2 0 {vdd * bit2}

Xbias pd trim0 trim1 trim2 vbn vbp vddb vss bias

* The self-biased reference also has a state with no current. The nodeset
* starts it near its working point, as in the trim bench.
.nodeset v(xbias.x)=0.4 v(xbias.y)=0.8 v(xbias.p)=0.75 v(vbn)=0.45 v(vbp)=0.6

* ---------------------------------------------------------------- data

* Stage B's tap follows the source inverted, so the source falls for rising
* data. A hold case returns the source at t_back; otherwise t_back lies
* after the end of the run.
Vdata src 0 pwl(0 {vstart} {t_data} {vstart} {t_data + edge} {vdd - vstart}
+ {t_back} {vdd - vstart} {t_back + edge} {vstart})

Xbuf1 src d1 vdd vss inv
Xbuf2 d1  d2 vdd vss inv
XA  d2  oa ta vbp vbn vdd vss stage
XB  oa  ob d  vbp vbn vdd vss stage
XC  ob  oc tc vbp vbn vdd vss stage

Cstrap_a ta 0 {cstrap}
Cstrap_b d  0 {cstrap}
Cstrap_c tc 0 {cstrap}

* ---------------------------------------------------------------- clock

* CKN falls at t_first to load the old value, rises again at t_open and
* falls at t_clock for the capture that is measured.
Vclock cks 0 pwl(0 {vdd} {t_first} {vdd} {t_first + edge} 0 {t_open} 0 {t_open + edge} {vdd}
+ {t_clock} {vdd} {t_clock + edge} 0)

Xtree2 cks k2  vdd vss inv wn={w_tree2_n} wp={w_tree2_p}
Xtree3 k2  ckn vdd vss inv wn={w_tree3_n} wp={w_tree3_p}

* The other three level-3 inverters and the wire of level 2, and the wire
* of level 3 to its four samplers.
Ctree2 k2  0 {ctree2}
Ctree3 ckn 0 {ctree3}

* ---------------------------------------------------------------- samplers

XS  d   ckn q  qn  vdd vss sampler
XL1 vss ckn l1 l1n vdd vss sampler
XL2 vss ckn l2 l2n vdd vss sampler
XL3 vss ckn l3 l3n vdd vss sampler
XTA ta  vdd a  an  vdd vss sampler
XTC tc  vdd c  cn  vdd vss sampler

.control
set num_threads=1
tran 1p $&stop 0 $&ceiling
let half = v(vdd)[0] / 2

meas tran vbn_v find v(vbn) at=0
meas tran t_ckn when v(ckn)=half fall=2
meas tran t_d when v(d)=half cross=1
meas tran q_before find v(q) at=$&tcheck
meas tran q_end find v(q) at=$&tend
echo "vbn_v = $&vbn_v"
echo "t_ckn = $&t_ckn"
echo "t_d = $&t_d"
echo "q_before = $&q_before"
echo "q_end = $&q_end"

if returns > 0
  meas tran t_back when v(d)=half cross=2
  echo "t_back = $&t_back"
end
if output > 0
  let dvd = deriv(v(d))
  meas tran t_q when v(q)=half cross=last
  meas tran slope_d find dvd at=$&t_d
  meas tran slope_back find dvd at=$&t_back
  echo "t_q = $&t_q"
  echo "slope_d = $&slope_d"
  echo "slope_back = $&slope_back"

  * slopes inside the measured sampler for the hand sigma
  let ddb = deriv(v(xs.db))
  let dckn = deriv(v(ckn))
  let dc1 = deriv(v(xs.c1))
  let dc2 = deriv(v(xs.c2))
  let dc3 = deriv(v(xs.c3))
  meas tran t_db when v(xs.db)=half cross=1
  meas tran t_c1 when v(xs.c1)=half cross=last
  meas tran t_c2 when v(xs.c2)=half cross=last
  meas tran t_c3 when v(xs.c3)=half cross=last
  meas tran slope_db find ddb at=$&t_db
  meas tran slope_ckn find dckn at=$&t_ckn
  meas tran slope_c1 find dc1 at=$&t_c1
  meas tran slope_c2 find dc2 at=$&t_c2
  meas tran slope_c3 find dc3 at=$&t_c3
  echo "slope_db = $&slope_db"
  echo "slope_ckn = $&slope_ckn"
  echo "slope_c1 = $&slope_c1"
  echo "slope_c2 = $&slope_c2"
  echo "slope_c3 = $&slope_c3"
end
.endc
.end
