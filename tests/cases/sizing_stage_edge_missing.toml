# Overlay on measured.toml: the stage edge table without its pfet starving current.
drop = ["stage_edge.current_pfet_ua"]
