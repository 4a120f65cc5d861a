* stop_path_circuit.sp : bias, row, samplers and residue generator
* ============================================================================
.include cells.spice
* With 1e12 the operating point of the 37 samplers' latches found no
* solution; 1 Gohm on every node moves no edge that the decks time.
.option rshunt=1e9

* ---------------------------------------------------------------- supplies

Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vtrim0 trim0 0 {vdd * bit0}
Vtrim1 trim1 0 {vdd * bit1}
Vtrim2 trim2 0 {vdd * bit2}

* ---------------------------------------------------------------- block

* The self-biased reference also has a state with no current, which the
* operating point can fall into, so a nodeset starts it near its working
* point. The start-up hold would take 2^9 CLK periods, so the operating
* point holds the hold's flip-flop at its end and the arm, start and stop
* flip-flops cleared (.ic holds a node through the operating point and
* frees it in the transient). The decks print the four states.
.nodeset v(xbias.x)=0.4 v(xbias.y)=0.8 v(xbias.p)=0.75 v(vbn)=0.45 v(vbp)=0.6
.ic v(xres.xdone.s)=0 v(xres.xdone.sb)={vdd}
.ic v(xres.xarm.s)={vdd} v(xres.xarm.sb)=0
.ic v(xres.xstop.s)={vdd} v(xres.xstop.sb)=0
.ic v(xres.xrep.s)={vdd} v(xres.xrep.sb)=0

Xbias pdbias trim0 trim1 trim2 vbn vbp vdd vss bias
Xres  hit clk pd vbp vbn in sck0 sck1 sck2 sck3 sck4 sck5 sck6 sck7 evaln latch valid stop pdbias
+     vdd vss residue
Xrow  in vbp vbn vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+     t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 buffer_row_32

* replica tap loaded as the others, clock held
Xs0   t0 vdd q0 qn0 vdd vss sampler
Xs1   t1  sck0 q1  qn1  vdd vss sampler
Xs2   t2  sck0 q2  qn2  vdd vss sampler
Xs3   t3  sck0 q3  qn3  vdd vss sampler
Xs4   t4  sck0 q4  qn4  vdd vss sampler
Xs5   t5  sck1 q5  qn5  vdd vss sampler
Xs6   t6  sck1 q6  qn6  vdd vss sampler
Xs7   t7  sck1 q7  qn7  vdd vss sampler
Xs8   t8  sck1 q8  qn8  vdd vss sampler
Xs9   t9  sck2 q9  qn9  vdd vss sampler
Xs10  t10 sck2 q10 qn10 vdd vss sampler
Xs11  t11 sck2 q11 qn11 vdd vss sampler
Xs12  t12 sck2 q12 qn12 vdd vss sampler
Xs13  t13 sck3 q13 qn13 vdd vss sampler
Xs14  t14 sck3 q14 qn14 vdd vss sampler
Xs15  t15 sck3 q15 qn15 vdd vss sampler
Xs16  t16 sck3 q16 qn16 vdd vss sampler
Xs17  t17 sck4 q17 qn17 vdd vss sampler
Xs18  t18 sck4 q18 qn18 vdd vss sampler
Xs19  t19 sck4 q19 qn19 vdd vss sampler
Xs20  t20 sck4 q20 qn20 vdd vss sampler
Xs21  t21 sck5 q21 qn21 vdd vss sampler
Xs22  t22 sck5 q22 qn22 vdd vss sampler
Xs23  t23 sck5 q23 qn23 vdd vss sampler
Xs24  t24 sck5 q24 qn24 vdd vss sampler
Xs25  t25 sck6 q25 qn25 vdd vss sampler
Xs26  t26 sck6 q26 qn26 vdd vss sampler
Xs27  t27 sck6 q27 qn27 vdd vss sampler
Xs28  t28 sck6 q28 qn28 vdd vss sampler
Xs29  t29 sck7 q29 qn29 vdd vss sampler
Xs30  t30 sck7 q30 qn30 vdd vss sampler
Xs31  t31 sck7 q31 qn31 vdd vss sampler
Xs32  t32 sck7 q32 qn32 vdd vss sampler

* outputs into a small load each
Cevaln  evaln  0 5f
Clatch  latch  0 5f
Cvalid  valid  0 5f
Cstop   stop   0 5f
