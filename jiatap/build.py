# ============================================================================
# build.py : writes the primitive layouts, run under klayout -zz -r
# ============================================================================
import sys
from pathlib import Path

root = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(root))

import pya

from jiatap.primitives.buffer_row import buffer_row, params_from
from jiatap.tech import Tech


out = Path(globals().get("out", "build/gds"))
cells = globals().get("cells", "buffer_row_4").split(",")
extra = globals().get("params", "")

# build every cell first, so a bad parameter leaves no file behind
built = []
for name in cells:
    params = params_from(name, extra)
    tech = Tech(params.kit)
    layout = pya.Layout()
    layout.technology_name = tech.files["technology"]
    layout.dbu = 0.001
    cell, ports, _ = buffer_row(layout, params, tech, name)
    built.append((name, layout, cell, ports))

out.mkdir(parents=True, exist_ok=True)
for name, layout, cell, ports in built:
    layout.write(str(out / f"{name}.gds"))
    box = cell.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, {len(ports)} ports")
