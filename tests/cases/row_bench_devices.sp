* row_bench_devices.sp : resistive stand-ins for the bias diodes
* ============================================================================
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
R1 d s 10k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
R1 d s 10k
.ends
