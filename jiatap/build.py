# ============================================================================
# build.py : writes the primitive layouts, run under klayout -zz -r
# ============================================================================
import json
import sys
from pathlib import Path

root = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(root))

import pya

from jiatap import cells as library
from jiatap.tech import Tech


out = Path(globals().get("out", "build/gds"))
names = globals().get("cells", "buffer_row_4").split(",")
extra = globals().get("params", "")

# build every cell first, so a bad parameter leaves no file behind
built = []
for name in names:
    params = library.params_from(name, extra)
    tech = Tech(params.kit)
    layout = pya.Layout()
    layout.technology_name = tech.files["technology"]
    layout.dbu = 0.001
    cell, ports, details = library.draw(layout, params, tech, name)
    built.append((name, layout, cell, ports, library.rings_of(details)))

# each layout comes with the rings its generator promised, for the ring check
out.mkdir(parents=True, exist_ok=True)
for name, layout, cell, ports, rings in built:
    layout.write(str(out / f"{name}.gds"))
    promised = {"cell": name, "rings": [ring.as_dict() for ring in rings]}
    (out / f"{name}.rings.json").write_text(json.dumps(promised, indent=1) + "\n")
    box = cell.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, {len(ports)} ports, {len(rings)} rings")
