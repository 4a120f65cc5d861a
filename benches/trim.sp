* trim.sp : current of every trim code against its unit count
* ============================================================================

.option rshunt=1e12
* reference current into the diode, about 10 uA at tt, 27 C
.param iref=10.18u
* drain voltage of the summed outputs, near VBN
.param vsum=0.55

* ---------------------------------------------------------------- supplies

Vdd   vdd 0 {vdd}
Vsum  sum 0 {vsum}

* ---------------------------------------------------------------- one mirror per code

* Every copy has its own reference. BASE and the bits selected by K meet at
* codeK, which Vcode K holds at vsum and reads. The other bits have their
* drains at VDD, so they carry nothing, as with their switches off.
* Ports: IN BASE OUT1 OUT2 OUT4 VDD.
Iref0  feed0 0 {iref}
Vin0   in0 feed0 0
Vcode0 code0 sum 0
X0     in0 code0 vdd   vdd   vdd   vdd mirror_trim

Iref1  feed1 0 {iref}
Vin1   in1 feed1 0
Vcode1 code1 sum 0
X1     in1 code1 code1 vdd   vdd   vdd mirror_trim

Iref2  feed2 0 {iref}
Vin2   in2 feed2 0
Vcode2 code2 sum 0
X2     in2 code2 vdd   code2 vdd   vdd mirror_trim

Iref3  feed3 0 {iref}
Vin3   in3 feed3 0
Vcode3 code3 sum 0
X3     in3 code3 code3 code3 vdd   vdd mirror_trim

Iref4  feed4 0 {iref}
Vin4   in4 feed4 0
Vcode4 code4 sum 0
X4     in4 code4 vdd   vdd   code4 vdd mirror_trim

Iref5  feed5 0 {iref}
Vin5   in5 feed5 0
Vcode5 code5 sum 0
X5     in5 code5 code5 vdd   code5 vdd mirror_trim

Iref6  feed6 0 {iref}
Vin6   in6 feed6 0
Vcode6 code6 sum 0
X6     in6 code6 vdd   code6 code6 vdd mirror_trim

Iref7  feed7 0 {iref}
Vin7   in7 feed7 0
Vcode7 code7 sum 0
X7     in7 code7 code7 code7 code7 vdd mirror_trim

.control
set num_threads=1
op

* units of weight of the reference and of the base group
let reference = 7
let base = 4

let in_ua = i(vin0) * 1e6
let in_v = v(in0)
let code0_ua = i(vcode0) * 1e6
let code1_ua = i(vcode1) * 1e6
let code2_ua = i(vcode2) * 1e6
let code3_ua = i(vcode3) * 1e6
let code4_ua = i(vcode4) * 1e6
let code5_ua = i(vcode5) * 1e6
let code6_ua = i(vcode6) * 1e6
let code7_ua = i(vcode7) * 1e6

* ---------------------------------------------------------------- figures

* Each code against (base + K) / reference of its own copy's IN. An input that
* draws no current leaves the ratio undefined, so its error is taken as 100 %.
let code_error_pct = -1
let worst_code = -1
foreach k 0 1 2 3 4 5 6 7
  let error = 100
  if abs(i(vin$k)) > 1e-9
    let error = abs(i(vcode$k) / ((base + $k) / reference * i(vin$k)) - 1) * 100
  end
  if error > code_error_pct
    let code_error_pct = error
    let worst_code = $k
  end
end

echo "in_ua = $&in_ua"
echo "in_v = $&in_v"
echo "code0_ua = $&code0_ua"
echo "code1_ua = $&code1_ua"
echo "code2_ua = $&code2_ua"
echo "code3_ua = $&code3_ua"
echo "code4_ua = $&code4_ua"
echo "code5_ua = $&code5_ua"
echo "code6_ua = $&code6_ua"
echo "code7_ua = $&code7_ua"
echo "code_error_pct = $&code_error_pct"
echo "worst_code = $&worst_code"
.endc
.end
