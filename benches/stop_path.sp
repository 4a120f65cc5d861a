* stop_path.sp : do samplers 1 and 3 capture the pulse at this interval
* ============================================================================
.include header.sp
.include stop_path_circuit.sp

* one hit and one CLK edge
Vpd    pd    0 0
Vhit   hit   0 pwl(0 0 {thit} 0 {thit + 30p} {vdd})
Vclk   clk   0 pwl(0 0 {tclk} 0 {tclk + 30p} {vdd})
.csparam tstop={tstop}

.control
set num_threads=1
tran 1p $&tstop 0 4p
let half = v(vdd)[0] / 2
let last = length(time) - 1

* start states
let done_v = v(xres.done)[0]
let arm_v = v(xres.arm)[0]
let start_v = v(xres.start)[0]
let stop_v = v(xres.stopq)[0]
echo "done_v = $&done_v"
echo "arm_v = $&arm_v"
echo "start_v = $&start_v"
echo "stop_v = $&stop_v"

* the samplers' bits once they have been clocked; no stop means the interval
* was too short for this CLK edge, and the samplers then hold their old zeros
meas tran hit_s when v(hit)=half rise=1
meas tran clk_s when v(clk)=half rise=1
let interval_ps = (clk_s - hit_s) * 1e12
let stopped = vecmax(v(xres.stopq)) gt half
let captured = v(q3)[last] gt half
let captured1 = v(q1)[last] gt half
echo "interval_ps = $&interval_ps"
echo "stopped = $&stopped"
echo "captured = $&captured"
echo "captured1 = $&captured1"
.endc
.end
