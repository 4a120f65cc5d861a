# Overlay on measured.toml: slew thresholds given the wrong way round.
[kit_inverter]
slew_low_pct = 80
slew_high_pct = 20
