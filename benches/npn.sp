* npn.sp : collector capacitance imbalance of the Nx = 4 npn pair
* ============================================================================

.option rshunt=1e12
* About 21 uA a device at tt, 27 C. A VCE of 0.9 V stays 0.5 V under the
* npn13G2 BVCEO minimum of 1.4 V (SG13G2 Process Specification, section 3.1).
.param vbe=0.71
.param vcol=0.9

* ---------------------------------------------------------------- supplies

Vss  vss 0 0
Ve   e   0 0
Vba  ba  0 {vbe}
Vbb  bb  0 {vbe}
Vca  ca  0 {vcol} ac 1
Vcb  cb  0 {vcol} ac 0

* ---------------------------------------------------------------- pair

Xdut ca cb ba bb e vss npn_pair_4

* A lone device at the same bias gives the device's own share, so the wiring
* share can be set beside the capacitors of the extracted netlist.
Vcr  cr  0 {vcol} ac 1
Vbr  br  0 {vbe}
XQref cr br vss vss npn13G2 Nx=4

.control
set num_threads=1
op

* Values are kept in variables, since every analysis opens a new plot.
let vce_a = v(ca) - v(e)
let vce_b = v(cb) - v(e)
let vce_ref = v(cr) - v(vss)
let vce_max = vce_a
if vce_b > vce_max
  let vce_max = vce_b
end
if vce_ref > vce_max
  let vce_max = vce_ref
end
let ic_a = -i(vca) * 1e6
let ic_b = -i(vcb) * 1e6
set vce_max = $&vce_max
set ic_a = $&ic_a
set ic_b = $&ic_b

* ---------------------------------------------------------------- capacitances

* The model's self-heating pole lies near 30 MHz at Nx = 4 and adds 0.37 fF
* to a collector at low frequency, but only 0.03 fF at 100 MHz.
ac lin 1 100meg 100meg
let cap = -imag(i(vca)) / (2 * pi * real(frequency)) * 1e15
let cap_device = -imag(i(vcr)) / (2 * pi * real(frequency)) * 1e15
set cap_a = $&cap
set cap_device = $&cap_device

alter @vca[acmag] = 0
alter @vcb[acmag] = 1
ac lin 1 100meg 100meg
let cap = -imag(i(vcb)) / (2 * pi * real(frequency)) * 1e15
set cap_b = $&cap

* ---------------------------------------------------------------- figures

* A collector with no capacitance leaves the mean at zero, and a bias at or
* past BVCEO voids the reading, so either prints 100 % instead of a quotient.
let vce_limit = 1.4
let cap_a_ff = $cap_a
let cap_b_ff = $cap_b
let device_cap_ff = $cap_device
let vce_max_v = $vce_max
let mean = (cap_a_ff + cap_b_ff) / 2
let imbalance = 100
if mean > 1e-3
  if vce_max_v < vce_limit
    let imbalance = abs(cap_a_ff - cap_b_ff) / mean * 100
  end
end
let wiring_a_ff = cap_a_ff - device_cap_ff
let wiring_b_ff = cap_b_ff - device_cap_ff

echo "cap_imbalance_pct = $&imbalance"
echo "cap_a_ff = $&cap_a_ff"
echo "cap_b_ff = $&cap_b_ff"
echo "device_cap_ff = $&device_cap_ff"
echo "wiring_a_ff = $&wiring_a_ff"
echo "wiring_b_ff = $&wiring_b_ff"
echo "vce_max_v = $&vce_max_v"
echo "ic_a_ua = $ic_a"
echo "ic_b_ua = $ic_b"
.endc
.end
