* stage_mirror.sp
* ============================================================================
* stage_mirror.sp : diode pair that biases the line
* ============================================================================

* The diodes are a quarter of the starving devices, and the leg is ratio
* times the nfet diode. The cells file draws all three in the starving form.
Ibias vdd vbn {ibias}
XDN   vbn vbn vss diode_n
XML   vbp vbn vss leg_n
XDP   vbp vbp vdd diode_p
