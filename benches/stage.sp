* stage.sp
* ============================================================================
* stage.sp : starved-edge delay of eight schematic stages
* ============================================================================

* The run header sets the corner, temperature, vbn and wfault and includes
* the stage subcircuit taken from the xschem netlist.
.include header.sp
.option rshunt=1e12
.param vdd=1.2
.param cload=2f

* supplies and stimulus
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vbn  vbn 0 {vbn}
Vin  in  0 pwl(0 0 0.1n 0 0.12n {vdd})

* line, with the starving width of stage 4 set apart
X1 in l1 t1 vbn vdd vss vdd vss stage
X2 l1 l2 t2 vbn vdd vss t1  t1  stage
X3 l2 l3 t3 vbn vdd vss t2  t2  stage
X4 l3 l4 t4 vbn vdd vss t3  t3  stage wnb={wfault}
X5 l4 l5 t5 vbn vdd vss t4  t4  stage
X6 l5 l6 t6 vbn vdd vss t5  t5  stage
X7 l6 l7 t7 vbn vdd vss t6  t6  stage
X8 l7 l8 t8 vbn vdd vss t7  t7  stage

* tap loads
C1 t1 0 {cload}
C2 t2 0 {cload}
C3 t3 0 {cload}
C4 t4 0 {cload}
C5 t5 0 {cload}
C6 t6 0 {cload}
C7 t7 0 {cload}
C8 t8 0 {cload}

.control
set num_threads=1
tran 1p 4n 0 1p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* starved edge: the line rises and every tap falls. Stages 3 to 6 are timed,
* away from the ideal source and the unloaded end.
meas tran fall2 when v(t2)=half fall=1
meas tran fall3 when v(t3)=half fall=1
meas tran fall4 when v(t4)=half fall=1
meas tran fall5 when v(t5)=half fall=1
meas tran fall6 when v(t6)=half fall=1
meas tran drain max v(x4.x)

* results
let stage3 = (fall3 - fall2) * 1e12
let stage4 = (fall4 - fall3) * 1e12
let stage5 = (fall5 - fall4) * 1e12
let stage6 = (fall6 - fall5) * 1e12
let mean = (fall6 - fall2) / 4 * 1e12
echo "stage3_ps = $&stage3"
echo "stage4_ps = $&stage4"
echo "stage5_ps = $&stage5"
echo "stage6_ps = $&stage6"
echo "stage_ps = $&mean"
echo "drain4_v = $&drain"
.endc
.end
