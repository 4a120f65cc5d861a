# Overlay on measured.toml: the stage edge figures with an empty run name.
[stage_edge]
run = ""
