# Overlay on measured.toml: a metal2 area capacitance with a sign slip.
[kit_wire]
metal2_area_af_um2 = -18.18
