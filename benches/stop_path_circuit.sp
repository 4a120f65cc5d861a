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
.ic v(xres.xdone.s)=0 v(xres.xdone.sb)={vdd} v(xres.xdone.m)=0 v(xres.xdone.mb)={vdd}
.ic v(xres.xarm.s)={vdd} v(xres.xarm.sb)=0
.ic v(xres.xstop.s)={vdd} v(xres.xstop.sb)=0
.ic v(xres.xrep.s)={vdd} v(xres.xrep.sb)=0

* Every other register starts with Q low as well, its master agreeing where
* its slave is open, so that the operating point does not have to pick a
* state for 50 latches on its own.
.ic v(xs0.s)={vdd} v(xs0.sb)=0
.ic v(xs1.s)={vdd} v(xs1.sb)=0
.ic v(xs2.s)={vdd} v(xs2.sb)=0
.ic v(xs3.s)={vdd} v(xs3.sb)=0
.ic v(xs4.s)={vdd} v(xs4.sb)=0
.ic v(xs5.s)={vdd} v(xs5.sb)=0
.ic v(xs6.s)={vdd} v(xs6.sb)=0
.ic v(xs7.s)={vdd} v(xs7.sb)=0
.ic v(xs8.s)={vdd} v(xs8.sb)=0
.ic v(xs9.s)={vdd} v(xs9.sb)=0
.ic v(xs10.s)={vdd} v(xs10.sb)=0
.ic v(xs11.s)={vdd} v(xs11.sb)=0
.ic v(xs12.s)={vdd} v(xs12.sb)=0
.ic v(xs13.s)={vdd} v(xs13.sb)=0
.ic v(xs14.s)={vdd} v(xs14.sb)=0
.ic v(xs15.s)={vdd} v(xs15.sb)=0
.ic v(xs16.s)={vdd} v(xs16.sb)=0
.ic v(xs17.s)={vdd} v(xs17.sb)=0
.ic v(xs18.s)={vdd} v(xs18.sb)=0
.ic v(xs19.s)={vdd} v(xs19.sb)=0
.ic v(xs20.s)={vdd} v(xs20.sb)=0
.ic v(xs21.s)={vdd} v(xs21.sb)=0
.ic v(xs22.s)={vdd} v(xs22.sb)=0
.ic v(xs23.s)={vdd} v(xs23.sb)=0
.ic v(xs24.s)={vdd} v(xs24.sb)=0
.ic v(xs25.s)={vdd} v(xs25.sb)=0
.ic v(xs26.s)={vdd} v(xs26.sb)=0
.ic v(xs27.s)={vdd} v(xs27.sb)=0
.ic v(xs28.s)={vdd} v(xs28.sb)=0
.ic v(xs29.s)={vdd} v(xs29.sb)=0
.ic v(xs30.s)={vdd} v(xs30.sb)=0
.ic v(xs31.s)={vdd} v(xs31.sb)=0
.ic v(xs32.s)={vdd} v(xs32.sb)=0
.ic v(xres.xsl1.s)={vdd} v(xres.xsl1.sb)=0
.ic v(xres.xsl2.s)={vdd} v(xres.xsl2.sb)=0
.ic v(xres.xsl3.s)={vdd} v(xres.xsl3.sb)=0
.ic v(xres.xsl4.s)={vdd} v(xres.xsl4.sb)=0
.ic v(xres.xh0.s)={vdd} v(xres.xh0.sb)=0 v(xres.xh0.m)={vdd} v(xres.xh0.mb)=0
.ic v(xres.xh1.s)={vdd} v(xres.xh1.sb)=0 v(xres.xh1.m)={vdd} v(xres.xh1.mb)=0
.ic v(xres.xh2.s)={vdd} v(xres.xh2.sb)=0 v(xres.xh2.m)={vdd} v(xres.xh2.mb)=0
.ic v(xres.xh3.s)={vdd} v(xres.xh3.sb)=0 v(xres.xh3.m)={vdd} v(xres.xh3.mb)=0
.ic v(xres.xh4.s)={vdd} v(xres.xh4.sb)=0 v(xres.xh4.m)={vdd} v(xres.xh4.mb)=0
.ic v(xres.xh5.s)={vdd} v(xres.xh5.sb)=0 v(xres.xh5.m)={vdd} v(xres.xh5.mb)=0
.ic v(xres.xh6.s)={vdd} v(xres.xh6.sb)=0 v(xres.xh6.m)={vdd} v(xres.xh6.mb)=0
.ic v(xres.xh7.s)={vdd} v(xres.xh7.sb)=0 v(xres.xh7.m)={vdd} v(xres.xh7.mb)=0
.ic v(xres.xh8.s)={vdd} v(xres.xh8.sb)=0 v(xres.xh8.m)={vdd} v(xres.xh8.mb)=0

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
