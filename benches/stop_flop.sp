* stop_flop.sp : stop flip-flop capture against the hit time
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
Vhit   hit   0 pwl(0 0 {thit} 0 {thit + 30p} {vdd})
Vclk   clk   0 pwl(0 0 {tclk} 0 {tclk + 30p} {vdd})

* ---------------------------------------------------------------- bias and residue generator

* The row and the samplers are left out: nothing they load lies between
* HIT, CLK and the stop flip-flop's output. IN and the sampler clocks get
* a sampler-sized load each. The start states are held as in the stop
* path bench.
.nodeset v(xbias.x)=0.4 v(xbias.y)=0.8 v(xbias.p)=0.75 v(vbn)=0.45 v(vbp)=0.6
.ic v(xres.xdone.s)=0 v(xres.xdone.sb)={vdd}
.ic v(xres.xarm.s)={vdd} v(xres.xarm.sb)=0
.ic v(xres.xstop.s)={vdd} v(xres.xstop.sb)=0
.ic v(xres.xrep.s)={vdd} v(xres.xrep.sb)=0

Xbias pdbias trim0 trim1 trim2 vbn vbp vdd vss bias
Xres  hit clk pd vbp vbn in sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7 evaln latch valid stop pdbias
+     vdd vss residue
Cin    in    0 5f
Csck0  sck0  0 5f
Csck1  sck1  0 5f
Csck2  sck2  0 5f
Csck3  sck3  0 5f
Csck4  sck4  0 5f
Csck5  sck5  0 5f
Csck6  sck6  0 5f
Csck7  sck7  0 5f
Cstop  stop  0 5f

.control
set num_threads=1
tran 1p $&tstop 0 2p
let half = v(vdd)[0] / 2
let last = length(time) - 1

* start states
let done_v = v(xres.done)[0]
let stop_v = v(xres.stopq)[0]
echo "done_v = $&done_v"
echo "stop_v = $&stop_v"

* capture at the end of the run, and the clock-to-output delay where it rose
meas tran hit_s when v(hit)=half rise=1
meas tran clk_s when v(clk)=half rise=1
let interval_ps = (clk_s - hit_s) * 1e12
let captured = v(xres.stopq)[last] gt half
echo "interval_ps = $&interval_ps"
echo "captured = $&captured"
if captured
  meas tran stop_s when v(xres.stopq)=half rise=1
  let stop_ps = (stop_s - clk_s) * 1e12
else
  let stop_ps = 0
end
echo "stop_ps = $&stop_ps"
.endc
.end
