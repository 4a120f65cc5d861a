* taps.sp : tap thresholds of the fine-stage TDC at the calibrated trim code
* ============================================================================
* With 1e12 the operating point of the samplers' latches found no solution;
* 1 Gohm on every node moves no edge that the deck times.
.option rshunt=1e9
* Gmin stepping failed on this circuit at tt, 27 C, as in the stop path runs,
* and cost about a minute before source stepping found the point, so it is
* left out.
.option gminsteps=0

* ---------------------------------------------------------------- supplies and inputs

.param thit=300p interval=4n after=2.4n
.csparam tclk={thit + interval}
.csparam tstop={thit + interval + after}
.csparam toxo={sg13g2_lv_nmos_toxo}
.csparam supply={vdd}

Vdd    vdd   0 {vdd}
Vpd    pd    0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0

* one hit and one late CLK edge, so every tap has crossed before its sampler closes
Vhit   hit   0 pwl(0 0 {thit} 0 {thit + 30p} {vdd})
Vclk   clk   0 pwl(0 0 {thit + interval} 0 {thit + interval + 30p} {vdd})

Xdut hit clk trim0 trim1 trim2 pd code0 code1 code2 code3 code4 code5 valid stop vdd 0 tdc

* outputs into a small load each
Ccode0  code0 0 5f
Ccode1  code1 0 5f
Ccode2  code2 0 5f
Ccode3  code3 0 5f
Ccode4  code4 0 5f
Ccode5  code5 0 5f
Cvalid  valid 0 5f
Cstop   stop  0 5f

* ---------------------------------------------------------------- start states

* The self-biased reference also has a state with no current, so a nodeset
* starts it near its working point. The start-up hold takes 2^9 CLK periods,
* which at nine corners costs too much here (the startup bench runs it), so
* the operating point holds the hold's flip-flop at its end and the arm, start
* and stop flip-flops cleared. Every other register starts with Q low, its
* master agreeing where its slave is open, and the CODE latches low.
.nodeset v(xdut.xbias.x)=0.4 v(xdut.xbias.y)=0.8 v(xdut.xbias.p)=0.75 v(xdut.vbn)=0.45 v(xdut.vbp)=0.6
.ic v(xdut.xres.xdone.s)=0 v(xdut.xres.xdone.sb)={vdd} v(xdut.xres.xdone.m)=0 v(xdut.xres.xdone.mb)={vdd}
.ic v(xdut.xres.xarm.s)={vdd} v(xdut.xres.xarm.sb)=0
.ic v(xdut.xres.xstop.s)={vdd} v(xdut.xres.xstop.sb)=0
.ic v(xdut.xres.xrep.s)={vdd} v(xdut.xres.xrep.sb)=0
.ic v(xdut.xs0.s)={vdd} v(xdut.xs0.sb)=0
.ic v(xdut.xs1.s)={vdd} v(xdut.xs1.sb)=0
.ic v(xdut.xs2.s)={vdd} v(xdut.xs2.sb)=0
.ic v(xdut.xs3.s)={vdd} v(xdut.xs3.sb)=0
.ic v(xdut.xs4.s)={vdd} v(xdut.xs4.sb)=0
.ic v(xdut.xs5.s)={vdd} v(xdut.xs5.sb)=0
.ic v(xdut.xs6.s)={vdd} v(xdut.xs6.sb)=0
.ic v(xdut.xs7.s)={vdd} v(xdut.xs7.sb)=0
.ic v(xdut.xs8.s)={vdd} v(xdut.xs8.sb)=0
.ic v(xdut.xs9.s)={vdd} v(xdut.xs9.sb)=0
.ic v(xdut.xs10.s)={vdd} v(xdut.xs10.sb)=0
.ic v(xdut.xs11.s)={vdd} v(xdut.xs11.sb)=0
.ic v(xdut.xs12.s)={vdd} v(xdut.xs12.sb)=0
.ic v(xdut.xs13.s)={vdd} v(xdut.xs13.sb)=0
.ic v(xdut.xs14.s)={vdd} v(xdut.xs14.sb)=0
.ic v(xdut.xs15.s)={vdd} v(xdut.xs15.sb)=0
.ic v(xdut.xs16.s)={vdd} v(xdut.xs16.sb)=0
.ic v(xdut.xs17.s)={vdd} v(xdut.xs17.sb)=0
.ic v(xdut.xs18.s)={vdd} v(xdut.xs18.sb)=0
.ic v(xdut.xs19.s)={vdd} v(xdut.xs19.sb)=0
.ic v(xdut.xs20.s)={vdd} v(xdut.xs20.sb)=0
.ic v(xdut.xs21.s)={vdd} v(xdut.xs21.sb)=0
.ic v(xdut.xs22.s)={vdd} v(xdut.xs22.sb)=0
.ic v(xdut.xs23.s)={vdd} v(xdut.xs23.sb)=0
.ic v(xdut.xs24.s)={vdd} v(xdut.xs24.sb)=0
.ic v(xdut.xs25.s)={vdd} v(xdut.xs25.sb)=0
.ic v(xdut.xs26.s)={vdd} v(xdut.xs26.sb)=0
.ic v(xdut.xs27.s)={vdd} v(xdut.xs27.sb)=0
.ic v(xdut.xs28.s)={vdd} v(xdut.xs28.sb)=0
.ic v(xdut.xs29.s)={vdd} v(xdut.xs29.sb)=0
.ic v(xdut.xs30.s)={vdd} v(xdut.xs30.sb)=0
.ic v(xdut.xs31.s)={vdd} v(xdut.xs31.sb)=0
.ic v(xdut.xs32.s)={vdd} v(xdut.xs32.sb)=0
.ic v(xdut.xres.xsl1.s)={vdd} v(xdut.xres.xsl1.sb)=0
.ic v(xdut.xres.xsl2.s)={vdd} v(xdut.xres.xsl2.sb)=0
.ic v(xdut.xres.xsl3.s)={vdd} v(xdut.xres.xsl3.sb)=0
.ic v(xdut.xres.xsl4.s)={vdd} v(xdut.xres.xsl4.sb)=0
.ic v(xdut.xres.xh0.s)={vdd} v(xdut.xres.xh0.sb)=0 v(xdut.xres.xh0.m)={vdd} v(xdut.xres.xh0.mb)=0
.ic v(xdut.xres.xh1.s)={vdd} v(xdut.xres.xh1.sb)=0 v(xdut.xres.xh1.m)={vdd} v(xdut.xres.xh1.mb)=0
.ic v(xdut.xres.xh2.s)={vdd} v(xdut.xres.xh2.sb)=0 v(xdut.xres.xh2.m)={vdd} v(xdut.xres.xh2.mb)=0
.ic v(xdut.xres.xh3.s)={vdd} v(xdut.xres.xh3.sb)=0 v(xdut.xres.xh3.m)={vdd} v(xdut.xres.xh3.mb)=0
.ic v(xdut.xres.xh4.s)={vdd} v(xdut.xres.xh4.sb)=0 v(xdut.xres.xh4.m)={vdd} v(xdut.xres.xh4.mb)=0
.ic v(xdut.xres.xh5.s)={vdd} v(xdut.xres.xh5.sb)=0 v(xdut.xres.xh5.m)={vdd} v(xdut.xres.xh5.mb)=0
.ic v(xdut.xres.xh6.s)={vdd} v(xdut.xres.xh6.sb)=0 v(xdut.xres.xh6.m)={vdd} v(xdut.xres.xh6.mb)=0
.ic v(xdut.xres.xh7.s)={vdd} v(xdut.xres.xh7.sb)=0 v(xdut.xres.xh7.m)={vdd} v(xdut.xres.xh7.mb)=0
.ic v(xdut.xres.xh8.s)={vdd} v(xdut.xres.xh8.sb)=0 v(xdut.xres.xh8.m)={vdd} v(xdut.xres.xh8.mb)=0
* VALID starts low, as after the hold. With VALID high the pulse also turns
* VALID's reset gate, and tap 1 crossed 10.6 ps later at tt, 27 C, code 4,
* where the operating point had picked that state.
.ic v(xdut.xres.validp)=0 v(xdut.xres.validm)={vdd}
.ic v(xdut.xenc.x0)=0
.ic v(xdut.xenc.x1)=0
.ic v(xdut.xenc.x2)=0
.ic v(xdut.xenc.x3)=0
.ic v(xdut.xenc.x4)=0
.ic v(xdut.xenc.x5)=0

.control
set num_threads=1
let celsius = $temp

* ---------------------------------------------------------------- trim prediction

* Line delay (ns) against the bias diode's current (uA) at the eight codes,
* a + b / I + c / I^2 fitted at each corner to the trim table and within 0.6 %
* of its 72 rows. The current does not tell the corners apart (10.2 uA gives
* 1.80 ns at ff, 2.09 ns at tt and 2.48 ns at ss, 27 C), so the coefficients
* are chosen by the kit's nmos oxide factor and the temperature.
let fit_a = -1
let fit_b = 0
let fit_c = 0
* fit of run trim-study-20261223-0910, 9 corners, written by jiatap/tdc/taps.py
if abs(toxo - 1.00) lt 0.005
  if abs(celsius - (-40)) lt 0.5
    let fit_a = 1.331461
    let fit_b = 6.775630
    let fit_c = 19.292500
  end
end
if abs(toxo - 1.00) lt 0.005
  if abs(celsius - (27)) lt 0.5
    let fit_a = 1.443205
    let fit_b = 4.597625
    let fit_c = 20.753092
  end
end
if abs(toxo - 1.00) lt 0.005
  if abs(celsius - (125)) lt 0.5
    let fit_a = 1.587862
    let fit_b = 2.128513
    let fit_c = 21.108716
  end
end
if abs(toxo - 1.04) lt 0.005
  if abs(celsius - (-40)) lt 0.5
    let fit_a = 1.758919
    let fit_b = 5.300241
    let fit_c = 27.322151
  end
end
if abs(toxo - 1.04) lt 0.005
  if abs(celsius - (27)) lt 0.5
    let fit_a = 1.838439
    let fit_b = 4.532006
    let fit_c = 21.842901
  end
end
if abs(toxo - 1.04) lt 0.005
  if abs(celsius - (125)) lt 0.5
    let fit_a = 1.903085
    let fit_b = 3.853139
    let fit_c = 13.214836
  end
end
if abs(toxo - 0.96) lt 0.005
  if abs(celsius - (-40)) lt 0.5
    let fit_a = 0.957550
    let fit_b = 8.388496
    let fit_c = 11.888807
  end
end
if abs(toxo - 0.96) lt 0.005
  if abs(celsius - (27)) lt 0.5
    let fit_a = 1.091856
    let fit_b = 5.204377
    let fit_c = 20.680406
  end
end
if abs(toxo - 0.96) lt 0.005
  if abs(celsius - (125)) lt 0.5
    let fit_a = 1.338533
    let fit_b = 0.533794
    let fit_c = 34.612109
  end
end
let model_found = fit_a gt 0
echo "model_found = $&model_found"

* Operating point at every code, PD low, as a transient of 2 ps so that the
* .ic lines hold the registers (an op without them found no solution). The
* figures are kept in the const plot, which every later plot can read.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
tran 1p 2p
setplot const
let ibias0_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted0_ns = fit_a + fit_b / ibias0_ua + fit_c / ibias0_ua ^ 2
echo "ibias0_ua = $&ibias0_ua"
echo "predicted0_ns = $&predicted0_ns"

alter vtrim0 dc = $&supply
alter vtrim1 dc = 0
alter vtrim2 dc = 0
tran 1p 2p
setplot const
let ibias1_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted1_ns = fit_a + fit_b / ibias1_ua + fit_c / ibias1_ua ^ 2
echo "ibias1_ua = $&ibias1_ua"
echo "predicted1_ns = $&predicted1_ns"

alter vtrim0 dc = 0
alter vtrim1 dc = $&supply
alter vtrim2 dc = 0
tran 1p 2p
setplot const
let ibias2_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted2_ns = fit_a + fit_b / ibias2_ua + fit_c / ibias2_ua ^ 2
echo "ibias2_ua = $&ibias2_ua"
echo "predicted2_ns = $&predicted2_ns"

alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = 0
tran 1p 2p
setplot const
let ibias3_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted3_ns = fit_a + fit_b / ibias3_ua + fit_c / ibias3_ua ^ 2
echo "ibias3_ua = $&ibias3_ua"
echo "predicted3_ns = $&predicted3_ns"

alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $&supply
tran 1p 2p
setplot const
let ibias4_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted4_ns = fit_a + fit_b / ibias4_ua + fit_c / ibias4_ua ^ 2
echo "ibias4_ua = $&ibias4_ua"
echo "predicted4_ns = $&predicted4_ns"

alter vtrim0 dc = $&supply
alter vtrim1 dc = 0
alter vtrim2 dc = $&supply
tran 1p 2p
setplot const
let ibias5_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted5_ns = fit_a + fit_b / ibias5_ua + fit_c / ibias5_ua ^ 2
echo "ibias5_ua = $&ibias5_ua"
echo "predicted5_ns = $&predicted5_ns"

alter vtrim0 dc = 0
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
tran 1p 2p
setplot const
let ibias6_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted6_ns = fit_a + fit_b / ibias6_ua + fit_c / ibias6_ua ^ 2
echo "ibias6_ua = $&ibias6_ua"
echo "predicted6_ns = $&predicted6_ns"

alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
tran 1p 2p
setplot const
let ibias7_ua = @n.xdut.xbias.xmdioden.nsg13_lv_nmos[ids] * 1e6
let predicted7_ns = fit_a + fit_b / ibias7_ua + fit_c / ibias7_ua ^ 2
echo "ibias7_ua = $&ibias7_ua"
echo "predicted7_ns = $&predicted7_ns"

* The prediction errs fast by the samplers' load and the fit's error, 2.5 %
* in all, so a code is tried from 1.95 ns on and one code slower mends a miss.
let try_ns = 1.95
let code = 0
if predicted1_ns ge try_ns
  let code = 1
end
if predicted2_ns ge try_ns
  let code = 2
end
if predicted3_ns ge try_ns
  let code = 3
end
if predicted4_ns ge try_ns
  let code = 4
end
if predicted5_ns ge try_ns
  let code = 5
end
if predicted6_ns ge try_ns
  let code = 6
end
if predicted7_ns ge try_ns
  let code = 7
end
let first_code = code
echo "first_code = $&first_code"

* ---------------------------------------------------------------- transients

* The search state is kept in variables, because each transient opens a plot
* of its own and a vector set in one plot is not seen from the next.
set code = $&code
set transients = 0
set searching = $&model_found
while $searching gt 0
  let bit2_v = floor($code / 4)
  let bit1_v = floor(($code - 4 * bit2_v) / 2)
  let bit0_v = $code - 4 * bit2_v - 2 * bit1_v
  let trim0_v = bit0_v * supply
  let trim1_v = bit1_v * supply
  let trim2_v = bit2_v * supply
  alter vtrim0 dc = $&trim0_v
  alter vtrim1 dc = $&trim1_v
  alter vtrim2 dc = $&trim2_v
  tran 1p $&tstop 0 4p
  let transients_v = $transients + 1
  set transients = $&transients_v
  let half = v(vdd)[0] / 2

  * a failed measure keeps the -1 set before it
  let hit_s = -1
  let clk_s = -1
  let tap0_s = -1
  let tap1_s = -1
  let tap2_s = -1
  let tap3_s = -1
  let tap4_s = -1
  let tap5_s = -1
  let tap6_s = -1
  let tap7_s = -1
  let tap8_s = -1
  let tap9_s = -1
  let tap10_s = -1
  let tap11_s = -1
  let tap12_s = -1
  let tap13_s = -1
  let tap14_s = -1
  let tap15_s = -1
  let tap16_s = -1
  let tap17_s = -1
  let tap18_s = -1
  let tap19_s = -1
  let tap20_s = -1
  let tap21_s = -1
  let tap22_s = -1
  let tap23_s = -1
  let tap24_s = -1
  let tap25_s = -1
  let tap26_s = -1
  let tap27_s = -1
  let tap28_s = -1
  let tap29_s = -1
  let tap30_s = -1
  let tap31_s = -1
  let tap32_s = -1
  let sck0_s = -1
  let sck1_s = -1
  let sck2_s = -1
  let sck3_s = -1
  let sck4_s = -1
  let sck5_s = -1
  let sck6_s = -1
  let sck7_s = -1
  let tap1_end_s = -1
  meas tran hit_s when v(hit)=half rise=1
  meas tran clk_s when v(clk)=half rise=1

  * Crossings at the sampler inputs: odd taps rise, even taps fall. Tap 0 is
  * the replica stage's, loaded by a sampler whose clock is held at VDD.
  meas tran tap0_s when v(xdut.tap0)=half fall=1
  meas tran tap1_s when v(xdut.tap1)=half rise=1
  meas tran tap2_s when v(xdut.tap2)=half fall=1
  meas tran tap3_s when v(xdut.tap3)=half rise=1
  meas tran tap4_s when v(xdut.tap4)=half fall=1
  meas tran tap5_s when v(xdut.tap5)=half rise=1
  meas tran tap6_s when v(xdut.tap6)=half fall=1
  meas tran tap7_s when v(xdut.tap7)=half rise=1
  meas tran tap8_s when v(xdut.tap8)=half fall=1
  meas tran tap9_s when v(xdut.tap9)=half rise=1
  meas tran tap10_s when v(xdut.tap10)=half fall=1
  meas tran tap11_s when v(xdut.tap11)=half rise=1
  meas tran tap12_s when v(xdut.tap12)=half fall=1
  meas tran tap13_s when v(xdut.tap13)=half rise=1
  meas tran tap14_s when v(xdut.tap14)=half fall=1
  meas tran tap15_s when v(xdut.tap15)=half rise=1
  meas tran tap16_s when v(xdut.tap16)=half fall=1
  meas tran tap17_s when v(xdut.tap17)=half rise=1
  meas tran tap18_s when v(xdut.tap18)=half fall=1
  meas tran tap19_s when v(xdut.tap19)=half rise=1
  meas tran tap20_s when v(xdut.tap20)=half fall=1
  meas tran tap21_s when v(xdut.tap21)=half rise=1
  meas tran tap22_s when v(xdut.tap22)=half fall=1
  meas tran tap23_s when v(xdut.tap23)=half rise=1
  meas tran tap24_s when v(xdut.tap24)=half fall=1
  meas tran tap25_s when v(xdut.tap25)=half rise=1
  meas tran tap26_s when v(xdut.tap26)=half fall=1
  meas tran tap27_s when v(xdut.tap27)=half rise=1
  meas tran tap28_s when v(xdut.tap28)=half fall=1
  meas tran tap29_s when v(xdut.tap29)=half rise=1
  meas tran tap30_s when v(xdut.tap30)=half fall=1
  meas tran tap31_s when v(xdut.tap31)=half rise=1
  meas tran tap32_s when v(xdut.tap32)=half fall=1

  * sampler clocks, captured on the falling edge
  meas tran sck0_s when v(xdut.sck0)=half fall=1
  meas tran sck1_s when v(xdut.sck1)=half fall=1
  meas tran sck2_s when v(xdut.sck2)=half fall=1
  meas tran sck3_s when v(xdut.sck3)=half fall=1
  meas tran sck4_s when v(xdut.sck4)=half fall=1
  meas tran sck5_s when v(xdut.sck5)=half fall=1
  meas tran sck6_s when v(xdut.sck6)=half fall=1
  meas tran sck7_s when v(xdut.sck7)=half fall=1
  meas tran tap1_end_s when v(xdut.tap1)=half fall=1

  * pulse at the line's input and the stop, for comparison with the stop path runs
  meas tran in_s when v(xdut.in)=half rise=1
  meas tran stop_s when v(xdut.xres.stopq)=half rise=1

  * line delay at the thresholds; both end taps fall, so the apertures cancel
  let line_ns = 0
  if tap0_s gt 0
    if tap32_s gt 0
      let line_ns = ((tap32_s - sck7_s) - (tap0_s - sck0_s)) * 1e9
    end
  end
  set searching = 0
  if line_ns lt 2.0
    if $code gt 0
      if $transients lt 2
        let code_v = $code - 1
        set code = $&code_v
        set searching = 1
      end
    end
  end
end

* ---------------------------------------------------------------- figures

echo "trim_code = $code"
echo "transients = $transients"
echo "deck_line_ns = $&line_ns"

* start states
let done_v = v(xdut.xres.done)[0]
echo "done_v = $&done_v"
let arm_v = v(xdut.xres.arm)[0]
echo "arm_v = $&arm_v"
let start_v = v(xdut.xres.start)[0]
echo "start_v = $&start_v"
let stop_v = v(xdut.xres.stopq)[0]
echo "stop_v = $&stop_v"

* crossings from HIT, clocks from CLK, tap 1's trailing edge after its clock
let interval_ps = (clk_s - hit_s) * 1e12
echo "interval_ps = $&interval_ps"
let tap0_crossed = tap0_s gt 0
echo "tap0_crossed = $&tap0_crossed"
if tap0_crossed
  let tap0_ps = (tap0_s - hit_s) * 1e12
  echo "tap0_ps = $&tap0_ps"
end
let tap1_crossed = tap1_s gt 0
echo "tap1_crossed = $&tap1_crossed"
if tap1_crossed
  let tap1_ps = (tap1_s - hit_s) * 1e12
  echo "tap1_ps = $&tap1_ps"
end
let tap2_crossed = tap2_s gt 0
echo "tap2_crossed = $&tap2_crossed"
if tap2_crossed
  let tap2_ps = (tap2_s - hit_s) * 1e12
  echo "tap2_ps = $&tap2_ps"
end
let tap3_crossed = tap3_s gt 0
echo "tap3_crossed = $&tap3_crossed"
if tap3_crossed
  let tap3_ps = (tap3_s - hit_s) * 1e12
  echo "tap3_ps = $&tap3_ps"
end
let tap4_crossed = tap4_s gt 0
echo "tap4_crossed = $&tap4_crossed"
if tap4_crossed
  let tap4_ps = (tap4_s - hit_s) * 1e12
  echo "tap4_ps = $&tap4_ps"
end
let tap5_crossed = tap5_s gt 0
echo "tap5_crossed = $&tap5_crossed"
if tap5_crossed
  let tap5_ps = (tap5_s - hit_s) * 1e12
  echo "tap5_ps = $&tap5_ps"
end
let tap6_crossed = tap6_s gt 0
echo "tap6_crossed = $&tap6_crossed"
if tap6_crossed
  let tap6_ps = (tap6_s - hit_s) * 1e12
  echo "tap6_ps = $&tap6_ps"
end
let tap7_crossed = tap7_s gt 0
echo "tap7_crossed = $&tap7_crossed"
if tap7_crossed
  let tap7_ps = (tap7_s - hit_s) * 1e12
  echo "tap7_ps = $&tap7_ps"
end
let tap8_crossed = tap8_s gt 0
echo "tap8_crossed = $&tap8_crossed"
if tap8_crossed
  let tap8_ps = (tap8_s - hit_s) * 1e12
  echo "tap8_ps = $&tap8_ps"
end
let tap9_crossed = tap9_s gt 0
echo "tap9_crossed = $&tap9_crossed"
if tap9_crossed
  let tap9_ps = (tap9_s - hit_s) * 1e12
  echo "tap9_ps = $&tap9_ps"
end
let tap10_crossed = tap10_s gt 0
echo "tap10_crossed = $&tap10_crossed"
if tap10_crossed
  let tap10_ps = (tap10_s - hit_s) * 1e12
  echo "tap10_ps = $&tap10_ps"
end
let tap11_crossed = tap11_s gt 0
echo "tap11_crossed = $&tap11_crossed"
if tap11_crossed
  let tap11_ps = (tap11_s - hit_s) * 1e12
  echo "tap11_ps = $&tap11_ps"
end
let tap12_crossed = tap12_s gt 0
echo "tap12_crossed = $&tap12_crossed"
if tap12_crossed
  let tap12_ps = (tap12_s - hit_s) * 1e12
  echo "tap12_ps = $&tap12_ps"
end
let tap13_crossed = tap13_s gt 0
echo "tap13_crossed = $&tap13_crossed"
if tap13_crossed
  let tap13_ps = (tap13_s - hit_s) * 1e12
  echo "tap13_ps = $&tap13_ps"
end
let tap14_crossed = tap14_s gt 0
echo "tap14_crossed = $&tap14_crossed"
if tap14_crossed
  let tap14_ps = (tap14_s - hit_s) * 1e12
  echo "tap14_ps = $&tap14_ps"
end
let tap15_crossed = tap15_s gt 0
echo "tap15_crossed = $&tap15_crossed"
if tap15_crossed
  let tap15_ps = (tap15_s - hit_s) * 1e12
  echo "tap15_ps = $&tap15_ps"
end
let tap16_crossed = tap16_s gt 0
echo "tap16_crossed = $&tap16_crossed"
if tap16_crossed
  let tap16_ps = (tap16_s - hit_s) * 1e12
  echo "tap16_ps = $&tap16_ps"
end
let tap17_crossed = tap17_s gt 0
echo "tap17_crossed = $&tap17_crossed"
if tap17_crossed
  let tap17_ps = (tap17_s - hit_s) * 1e12
  echo "tap17_ps = $&tap17_ps"
end
let tap18_crossed = tap18_s gt 0
echo "tap18_crossed = $&tap18_crossed"
if tap18_crossed
  let tap18_ps = (tap18_s - hit_s) * 1e12
  echo "tap18_ps = $&tap18_ps"
end
let tap19_crossed = tap19_s gt 0
echo "tap19_crossed = $&tap19_crossed"
if tap19_crossed
  let tap19_ps = (tap19_s - hit_s) * 1e12
  echo "tap19_ps = $&tap19_ps"
end
let tap20_crossed = tap20_s gt 0
echo "tap20_crossed = $&tap20_crossed"
if tap20_crossed
  let tap20_ps = (tap20_s - hit_s) * 1e12
  echo "tap20_ps = $&tap20_ps"
end
let tap21_crossed = tap21_s gt 0
echo "tap21_crossed = $&tap21_crossed"
if tap21_crossed
  let tap21_ps = (tap21_s - hit_s) * 1e12
  echo "tap21_ps = $&tap21_ps"
end
let tap22_crossed = tap22_s gt 0
echo "tap22_crossed = $&tap22_crossed"
if tap22_crossed
  let tap22_ps = (tap22_s - hit_s) * 1e12
  echo "tap22_ps = $&tap22_ps"
end
let tap23_crossed = tap23_s gt 0
echo "tap23_crossed = $&tap23_crossed"
if tap23_crossed
  let tap23_ps = (tap23_s - hit_s) * 1e12
  echo "tap23_ps = $&tap23_ps"
end
let tap24_crossed = tap24_s gt 0
echo "tap24_crossed = $&tap24_crossed"
if tap24_crossed
  let tap24_ps = (tap24_s - hit_s) * 1e12
  echo "tap24_ps = $&tap24_ps"
end
let tap25_crossed = tap25_s gt 0
echo "tap25_crossed = $&tap25_crossed"
if tap25_crossed
  let tap25_ps = (tap25_s - hit_s) * 1e12
  echo "tap25_ps = $&tap25_ps"
end
let tap26_crossed = tap26_s gt 0
echo "tap26_crossed = $&tap26_crossed"
if tap26_crossed
  let tap26_ps = (tap26_s - hit_s) * 1e12
  echo "tap26_ps = $&tap26_ps"
end
let tap27_crossed = tap27_s gt 0
echo "tap27_crossed = $&tap27_crossed"
if tap27_crossed
  let tap27_ps = (tap27_s - hit_s) * 1e12
  echo "tap27_ps = $&tap27_ps"
end
let tap28_crossed = tap28_s gt 0
echo "tap28_crossed = $&tap28_crossed"
if tap28_crossed
  let tap28_ps = (tap28_s - hit_s) * 1e12
  echo "tap28_ps = $&tap28_ps"
end
let tap29_crossed = tap29_s gt 0
echo "tap29_crossed = $&tap29_crossed"
if tap29_crossed
  let tap29_ps = (tap29_s - hit_s) * 1e12
  echo "tap29_ps = $&tap29_ps"
end
let tap30_crossed = tap30_s gt 0
echo "tap30_crossed = $&tap30_crossed"
if tap30_crossed
  let tap30_ps = (tap30_s - hit_s) * 1e12
  echo "tap30_ps = $&tap30_ps"
end
let tap31_crossed = tap31_s gt 0
echo "tap31_crossed = $&tap31_crossed"
if tap31_crossed
  let tap31_ps = (tap31_s - hit_s) * 1e12
  echo "tap31_ps = $&tap31_ps"
end
let tap32_crossed = tap32_s gt 0
echo "tap32_crossed = $&tap32_crossed"
if tap32_crossed
  let tap32_ps = (tap32_s - hit_s) * 1e12
  echo "tap32_ps = $&tap32_ps"
end
let clock0_ps = (sck0_s - clk_s) * 1e12
echo "clock0_ps = $&clock0_ps"
let clock1_ps = (sck1_s - clk_s) * 1e12
echo "clock1_ps = $&clock1_ps"
let clock2_ps = (sck2_s - clk_s) * 1e12
echo "clock2_ps = $&clock2_ps"
let clock3_ps = (sck3_s - clk_s) * 1e12
echo "clock3_ps = $&clock3_ps"
let clock4_ps = (sck4_s - clk_s) * 1e12
echo "clock4_ps = $&clock4_ps"
let clock5_ps = (sck5_s - clk_s) * 1e12
echo "clock5_ps = $&clock5_ps"
let clock6_ps = (sck6_s - clk_s) * 1e12
echo "clock6_ps = $&clock6_ps"
let clock7_ps = (sck7_s - clk_s) * 1e12
echo "clock7_ps = $&clock7_ps"
let trail_ps = (tap1_end_s - sck0_s) * 1e12
echo "trail_ps = $&trail_ps"
let in_ps = (in_s - hit_s) * 1e12
let stop_ps = (stop_s - clk_s) * 1e12
echo "in_ps = $&in_ps"
echo "stop_ps = $&stop_ps"

* thermometer word at the end
let last = length(time) - 1
let ones = 0
let ones = ones + (v(xdut.t1)[last] gt half)
let ones = ones + (v(xdut.t2)[last] gt half)
let ones = ones + (v(xdut.t3)[last] gt half)
let ones = ones + (v(xdut.t4)[last] gt half)
let ones = ones + (v(xdut.t5)[last] gt half)
let ones = ones + (v(xdut.t6)[last] gt half)
let ones = ones + (v(xdut.t7)[last] gt half)
let ones = ones + (v(xdut.t8)[last] gt half)
let ones = ones + (v(xdut.t9)[last] gt half)
let ones = ones + (v(xdut.t10)[last] gt half)
let ones = ones + (v(xdut.t11)[last] gt half)
let ones = ones + (v(xdut.t12)[last] gt half)
let ones = ones + (v(xdut.t13)[last] gt half)
let ones = ones + (v(xdut.t14)[last] gt half)
let ones = ones + (v(xdut.t15)[last] gt half)
let ones = ones + (v(xdut.t16)[last] gt half)
let ones = ones + (v(xdut.t17)[last] gt half)
let ones = ones + (v(xdut.t18)[last] gt half)
let ones = ones + (v(xdut.t19)[last] gt half)
let ones = ones + (v(xdut.t20)[last] gt half)
let ones = ones + (v(xdut.t21)[last] gt half)
let ones = ones + (v(xdut.t22)[last] gt half)
let ones = ones + (v(xdut.t23)[last] gt half)
let ones = ones + (v(xdut.t24)[last] gt half)
let ones = ones + (v(xdut.t25)[last] gt half)
let ones = ones + (v(xdut.t26)[last] gt half)
let ones = ones + (v(xdut.t27)[last] gt half)
let ones = ones + (v(xdut.t28)[last] gt half)
let ones = ones + (v(xdut.t29)[last] gt half)
let ones = ones + (v(xdut.t30)[last] gt half)
let ones = ones + (v(xdut.t31)[last] gt half)
let ones = ones + (v(xdut.t32)[last] gt half)
echo "ones = $&ones"
.endc
.end
