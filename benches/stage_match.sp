* stage_match.sp
* ============================================================================
* stage_match.sp : mismatch of forty starving nfets and pfets
* ============================================================================

* The header loads a mismatch section with a fixed seed. Every instance
* draws its own devices, and the diode pair draws once for all of them.
.include header.sp
.include bias.sp
.param vdd=1.2

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vmid mid 0 {vdd / 2}

* starving nfets, drains at VDD/2
Vn01 mid  dn01 0
XN01 dn01 vbn  vss starving_n
Vn02 mid  dn02 0
XN02 dn02 vbn  vss starving_n
Vn03 mid  dn03 0
XN03 dn03 vbn  vss starving_n
Vn04 mid  dn04 0
XN04 dn04 vbn  vss starving_n
Vn05 mid  dn05 0
XN05 dn05 vbn  vss starving_n
Vn06 mid  dn06 0
XN06 dn06 vbn  vss starving_n
Vn07 mid  dn07 0
XN07 dn07 vbn  vss starving_n
Vn08 mid  dn08 0
XN08 dn08 vbn  vss starving_n
Vn09 mid  dn09 0
XN09 dn09 vbn  vss starving_n
Vn10 mid  dn10 0
XN10 dn10 vbn  vss starving_n
Vn11 mid  dn11 0
XN11 dn11 vbn  vss starving_n
Vn12 mid  dn12 0
XN12 dn12 vbn  vss starving_n
Vn13 mid  dn13 0
XN13 dn13 vbn  vss starving_n
Vn14 mid  dn14 0
XN14 dn14 vbn  vss starving_n
Vn15 mid  dn15 0
XN15 dn15 vbn  vss starving_n
Vn16 mid  dn16 0
XN16 dn16 vbn  vss starving_n
Vn17 mid  dn17 0
XN17 dn17 vbn  vss starving_n
Vn18 mid  dn18 0
XN18 dn18 vbn  vss starving_n
Vn19 mid  dn19 0
XN19 dn19 vbn  vss starving_n
Vn20 mid  dn20 0
XN20 dn20 vbn  vss starving_n
Vn21 mid  dn21 0
XN21 dn21 vbn  vss starving_n
Vn22 mid  dn22 0
XN22 dn22 vbn  vss starving_n
Vn23 mid  dn23 0
XN23 dn23 vbn  vss starving_n
Vn24 mid  dn24 0
XN24 dn24 vbn  vss starving_n
Vn25 mid  dn25 0
XN25 dn25 vbn  vss starving_n
Vn26 mid  dn26 0
XN26 dn26 vbn  vss starving_n
Vn27 mid  dn27 0
XN27 dn27 vbn  vss starving_n
Vn28 mid  dn28 0
XN28 dn28 vbn  vss starving_n
Vn29 mid  dn29 0
XN29 dn29 vbn  vss starving_n
Vn30 mid  dn30 0
XN30 dn30 vbn  vss starving_n
Vn31 mid  dn31 0
XN31 dn31 vbn  vss starving_n
Vn32 mid  dn32 0
XN32 dn32 vbn  vss starving_n
Vn33 mid  dn33 0
XN33 dn33 vbn  vss starving_n
Vn34 mid  dn34 0
XN34 dn34 vbn  vss starving_n
Vn35 mid  dn35 0
XN35 dn35 vbn  vss starving_n
Vn36 mid  dn36 0
XN36 dn36 vbn  vss starving_n
Vn37 mid  dn37 0
XN37 dn37 vbn  vss starving_n
Vn38 mid  dn38 0
XN38 dn38 vbn  vss starving_n
Vn39 mid  dn39 0
XN39 dn39 vbn  vss starving_n
Vn40 mid  dn40 0
XN40 dn40 vbn  vss starving_n

* starving pfets, drains at VDD/2
Vp01 dp01 mid  0
XP01 dp01 vbp  vdd starving_p
Vp02 dp02 mid  0
XP02 dp02 vbp  vdd starving_p
Vp03 dp03 mid  0
XP03 dp03 vbp  vdd starving_p
Vp04 dp04 mid  0
XP04 dp04 vbp  vdd starving_p
Vp05 dp05 mid  0
XP05 dp05 vbp  vdd starving_p
Vp06 dp06 mid  0
XP06 dp06 vbp  vdd starving_p
Vp07 dp07 mid  0
XP07 dp07 vbp  vdd starving_p
Vp08 dp08 mid  0
XP08 dp08 vbp  vdd starving_p
Vp09 dp09 mid  0
XP09 dp09 vbp  vdd starving_p
Vp10 dp10 mid  0
XP10 dp10 vbp  vdd starving_p
Vp11 dp11 mid  0
XP11 dp11 vbp  vdd starving_p
Vp12 dp12 mid  0
XP12 dp12 vbp  vdd starving_p
Vp13 dp13 mid  0
XP13 dp13 vbp  vdd starving_p
Vp14 dp14 mid  0
XP14 dp14 vbp  vdd starving_p
Vp15 dp15 mid  0
XP15 dp15 vbp  vdd starving_p
Vp16 dp16 mid  0
XP16 dp16 vbp  vdd starving_p
Vp17 dp17 mid  0
XP17 dp17 vbp  vdd starving_p
Vp18 dp18 mid  0
XP18 dp18 vbp  vdd starving_p
Vp19 dp19 mid  0
XP19 dp19 vbp  vdd starving_p
Vp20 dp20 mid  0
XP20 dp20 vbp  vdd starving_p
Vp21 dp21 mid  0
XP21 dp21 vbp  vdd starving_p
Vp22 dp22 mid  0
XP22 dp22 vbp  vdd starving_p
Vp23 dp23 mid  0
XP23 dp23 vbp  vdd starving_p
Vp24 dp24 mid  0
XP24 dp24 vbp  vdd starving_p
Vp25 dp25 mid  0
XP25 dp25 vbp  vdd starving_p
Vp26 dp26 mid  0
XP26 dp26 vbp  vdd starving_p
Vp27 dp27 mid  0
XP27 dp27 vbp  vdd starving_p
Vp28 dp28 mid  0
XP28 dp28 vbp  vdd starving_p
Vp29 dp29 mid  0
XP29 dp29 vbp  vdd starving_p
Vp30 dp30 mid  0
XP30 dp30 vbp  vdd starving_p
Vp31 dp31 mid  0
XP31 dp31 vbp  vdd starving_p
Vp32 dp32 mid  0
XP32 dp32 vbp  vdd starving_p
Vp33 dp33 mid  0
XP33 dp33 vbp  vdd starving_p
Vp34 dp34 mid  0
XP34 dp34 vbp  vdd starving_p
Vp35 dp35 mid  0
XP35 dp35 vbp  vdd starving_p
Vp36 dp36 mid  0
XP36 dp36 vbp  vdd starving_p
Vp37 dp37 mid  0
XP37 dp37 vbp  vdd starving_p
Vp38 dp38 mid  0
XP38 dp38 vbp  vdd starving_p
Vp39 dp39 mid  0
XP39 dp39 vbp  vdd starving_p
Vp40 dp40 mid  0
XP40 dp40 vbp  vdd starving_p

.control
set num_threads=1
op

* results
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let nfet = i(vn$k) * 1e6
  let pfet = i(vp$k) * 1e6
  echo "nfet_$k = $&nfet"
  echo "pfet_$k = $&pfet"
end
.endc
.end
