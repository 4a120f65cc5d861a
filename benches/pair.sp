* pair.sp : drain capacitance imbalance of the 8-finger differential pair
* ============================================================================

.option rshunt=1e12
* input common mode and tail current
.param vcm=0.6 tail=20u

* ---------------------------------------------------------------- bias

* Gates at the common mode, drains at mid-rail and the tail current drawn
* from the source. At this point each nmos side carries 10 uA in saturation.
Vss   vss 0 0
Vinp  inp 0 {vcm}
Vinn  inn 0 {vcm}
Itail s vss {tail}
Vda   da 0 dc {vdd/2} ac 0
Vdb   db 0 dc {vdd/2} ac 0

* The tail source sets the source voltage at DC. The large capacitor holds
* it at AC, so every terminal but the excited drain stays at its DC value.
Ctail s vss 1

Xdut inp inn da db s vss diffpair_8

.control
set num_threads=1
op
let source_v = v(s)
let current_a_ua = -i(vda) * 1e6
let current_b_ua = -i(vdb) * 1e6
echo "source_v = $&source_v"
echo "current_a_ua = $&current_a_ua"
echo "current_b_ua = $&current_b_ua"

* ---------------------------------------------------------------- AC readings

* One drain at a time carries 1 V of AC. The imaginary part of the current
* that its source delivers is omega C, the conductances give the real part.
set frequency = 10e6
alter @vda[acmag] = 1
ac lin 1 $frequency $frequency
let cap_a = -imag(i(vda)) / (2 * pi * $frequency)
alter @vda[acmag] = 0
alter @vdb[acmag] = 1
ac lin 1 $frequency $frequency
let cap_b = -imag(i(vdb)) / (2 * pi * $frequency)
let cap_a = ac1.cap_a

* ---------------------------------------------------------------- figures

* A drain that reads no capacitance, or a negative one, leaves the ratio
* without meaning, so the imbalance is printed as 200 %, the figure of a
* lone open drain.
let imbalance = 200
if (cap_a > 1e-18) & (cap_b > 1e-18)
  let imbalance = abs(cap_a - cap_b) / ((cap_a + cap_b) / 2) * 100
end

let cap_a_ff = cap_a * 1e15
let cap_b_ff = cap_b * 1e15
echo "cap_imbalance_pct = $&imbalance"
echo "cap_a_ff = $&cap_a_ff"
echo "cap_b_ff = $&cap_b_ff"
.endc
.end
