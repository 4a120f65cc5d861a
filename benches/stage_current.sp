* stage_current.sp
* ============================================================================
* stage_current.sp : starving currents at the bench bias
* ============================================================================

* Both drains are held at VDD/2, where the starving devices are saturated.
.include header.sp
.include bias.sp
.param vdd=1.2

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd / 2}

* starving devices
Vn  mid dn 0
Vp  dp  mid 0
XN  dn  vbn vss starving_n
XP  dp  vbp vdd starving_p

.control
set num_threads=1
op
let nfet = i(vn) * 1e6
let pfet = i(vp) * 1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)

* results
echo "nfet_ua = $&nfet"
echo "pfet_ua = $&pfet"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc
.end
