# Overlay on measured.toml: a load index with two entries swapped.
[kit_inverter]
load_ff = [1, 39, 23.4, 64.8, 108, 180, 300]
