* powerdown_sequence.sp : PD asserted with a pulse in the line
* ============================================================================
.include header.sp
.include stop_path_circuit.sp

* ---------------------------------------------------------------- inputs

* The hit starts a pulse, and PD rises before the CLK edge that would end
* it, so the flip-flops must end it and the bias must stay on until its
* trailing edge has left the line.
Vpd  pd  0 pwl(0 0 {tpd} 0 {tpd + 30p} {vdd})
Vclk clk 0 pwl(0 0 {tclk} 0 {tclk + 30p} {vdd})
Vhit hit 0 pwl(0 0 {thit} 0 {thit + 30p} {vdd})
.csparam tstop={tstop}

.control
set num_threads=1
tran 1p $&tstop 0 4p
let half = v(vdd)[0] / 2

* start states
let done_v = v(xres.done)[0]
let arm_v = v(xres.arm)[0]
let start_v = v(xres.start)[0]
let stop_v = v(xres.stopq)[0]
echo "done_v = $&done_v"
echo "arm_v = $&arm_v"
echo "start_v = $&start_v"
echo "stop_v = $&stop_v"

* clear at once, the trailing edge out of the line, then the bias cut
meas tran pd_s when v(pd)=half rise=1
meas tran in_s when v(in)=half rise=1
meas tran clear_s when v(xres.clear)=half rise=1
meas tran in_end_s when v(in)=half fall=1
meas tran rest_s when v(xrow.l37)=half fall=1
meas tran cut_s when v(pdbias)=half rise=1
let stop_v_end = v(xres.stopq)[length(time) - 1]
let clear_ps = (clear_s - pd_s) * 1e12
let in_end_ps = (in_end_s - pd_s) * 1e12
let rest_ns = (rest_s - pd_s) * 1e9
let cut_ns = (cut_s - pd_s) * 1e9
let drain_ps = (cut_s - rest_s) * 1e12
let pulse_ns = (pd_s - in_s) * 1e9
echo "pulse_ns = $&pulse_ns"
echo "clear_ps = $&clear_ps"
echo "in_end_ps = $&in_end_ps"
echo "rest_ns = $&rest_ns"
echo "cut_ns = $&cut_ns"
echo "drain_ps = $&drain_ps"
echo "stop_v_end = $&stop_v_end"
.endc
.end
