* bias_off.sp : bias chain current with PD high
* ============================================================================
.include header.sp
.include cells.spice
.option rshunt=1e12

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vpd   pd    0 {vdd}
Vtrim0 trim0 0 {vdd * bit0}
Vtrim1 trim1 0 {vdd * bit1}
Vtrim2 trim2 0 {vdd * bit2}
Xbias pd trim0 trim1 trim2 vbn vbp vdd vss bias

.control
set num_threads=1
op
let off_ua = -i(vdd) * 1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "off_ua = $&off_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"

* the same current once more at the end of a transient from the operating point
tran 1n 1u
let off_tran_ua = -i(vdd)[length(i(vdd)) - 1] * 1e6
echo "off_tran_ua = $&off_tran_ua"
.endc
.end
