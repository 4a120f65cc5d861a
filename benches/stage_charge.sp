* stage_charge.sp
* ============================================================================
* stage_charge.sp : charge of a stage output and its starving drain
* ============================================================================

* Each source ramps its node between the levels of the header. Where the
* output and the starving drain behind an open switch are ramped together,
* the switch carries no current and each source delivers only the charge of
* its own node. The starving devices of the stage under test are off, and
* its loads are biased.
.include header.sp
.include bias.sp
.option rshunt=1e12
.param vdd=1.2
.param cload=2f

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Voff noff 0 0
Von  poff 0 {vdd}

* stage under test and its loads
Vin  in  0 {level}
Vout l1  0 pwl(0 {start} 100p {start} 1.1n {finish} 1.5n {finish})
Vx   x   0 pwl(0 {xstart} 100p {xstart} 1.1n {xfinish} 1.5n {xfinish})
Vy   y   0 pwl(0 {ystart} 100p {ystart} 1.1n {yfinish} 1.5n {yfinish})
X1   in  l1 t1 poff noff vdd vss x y stage_probe
X2   l1  l2 t2 vbp  vbn  vdd vss stage
X3   l2  l3 t3 vbp  vbn  vdd vss stage
C1   t1  0 {cload}
C2   t2  0 {cload}
C3   t3  0 {cload}

.control
set num_threads=1
tran 1p 1.5n 0 2p
meas tran output integ i(vout) from=100p to=1.2n
meas tran drain_x integ i(vx) from=100p to=1.2n
meas tran drain_y integ i(vy) from=100p to=1.2n
let out_fc = output * 1e15
let x_fc = drain_x * 1e15
let y_fc = drain_y * 1e15

* results
echo "out_fc = $&out_fc"
echo "x_fc = $&x_fc"
echo "y_fc = $&y_fc"
.endc
.end
