* encoder_float.sp : bit lines left floating by an evaluate held as under PD
* ============================================================================
.include header.sp
.include cells.spice
.option rshunt=1e12

* ---------------------------------------------------------------- supplies

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------- evaluate and latch

* The all-zero word raises no word line, so every bit line floats once the
* precharge is off. EVALN falls at 1 ns and stays low, as the chain holds it
* while PD is high; the latch is open from 1.0 to 1.6 ns.
Vevaln evaln 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
Vlatch latch 0 pwl(0 0 1n 0 1.03n {vdd} 1.6n {vdd} 1.63n 0)

Xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ evaln latch code0 code1 code2 code3 code4 code5 vdd vss encoder

.control
set num_threads=1
save v(vdd) v(xdut.bl0) v(xdut.eval) v(code0) i(vdd)
tran 10p 2u 0 1n

* bit line 0 (16 pull-downs) 1 ns after the eval net rises, beyond the
* latch window at every corner, and after 2 us. The supply current is
* averaged over the last 100 ns, because at a 1 ns step the current of a
* single time point is mostly the integration error of the node charges.
let half = v(vdd)[0] / 2
meas tran eval_at when v(xdut.eval)=half rise=1
let late = eval_at + 1n
meas tran window_v find v(xdut.bl0) at=$&late
meas tran bitline_v find v(xdut.bl0) at=2u
meas tran code_v find v(code0) at=2u
meas tran idd avg i(vdd) from=1.9u to=2u
let idd_na = -idd * 1e9
echo "window_v = $&window_v"
echo "bitline_v = $&bitline_v"
echo "code_v = $&code_v"
echo "idd_na = $&idd_na"
.endc
.end
