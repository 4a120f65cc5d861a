# Overlay on measured.toml: a starving current written with its unit.
[stage_edge]
current_nfet_ua = "37.96 uA"
