# Overlay on measured.toml: kit mismatch figures that name no kit file.
drop = ["kit_mismatch.source"]
