# Overlay on measured.toml: the output imbalance without ff, 125 C.
drop = ["stage_edge.output_imbalance_pct.ff_125"]
