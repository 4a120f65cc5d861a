# Overlay on measured.toml: no row layout figures at all.
drop = ["row"]
