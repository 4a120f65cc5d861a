* row_bench_no_tap_port.sp : stand-in row that lacks its last tap port
* ============================================================================
.subckt buffer_row_32 IN VBP VBN VDD VSS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
V0 TAP0 0 0
V1 TAP1 0 1.2
V2 TAP2 0 0
V3 TAP3 0 1.2
V4 TAP4 0 0
V5 TAP5 0 1.2
V6 TAP6 0 0
V7 TAP7 0 1.2
V8 TAP8 0 0
V9 TAP9 0 1.2
V10 TAP10 0 0
V11 TAP11 0 1.2
V12 TAP12 0 0
V13 TAP13 0 1.2
V14 TAP14 0 0
V15 TAP15 0 1.2
V16 TAP16 0 0
V17 TAP17 0 1.2
V18 TAP18 0 0
V19 TAP19 0 1.2
V20 TAP20 0 0
V21 TAP21 0 1.2
V22 TAP22 0 0
V23 TAP23 0 1.2
V24 TAP24 0 0
V25 TAP25 0 1.2
V26 TAP26 0 0
V27 TAP27 0 1.2
V28 TAP28 0 0
V29 TAP29 0 1.2
V30 TAP30 0 0
V31 TAP31 0 1.2
.ends
