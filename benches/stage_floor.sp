* stage_floor.sp
* ============================================================================
* stage_floor.sp : starving devices fully on
* ============================================================================
Vbn vbn 0 {vdd}
Vbp vbp 0 0
