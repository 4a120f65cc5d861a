# ============================================================================
# build.py : writes the primitive layouts, run under klayout -zz -r
# ============================================================================
import sys
from pathlib import Path

root = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(root))

import pya

from jiatap.primitives.buffer_row import BufferRowParams, buffer_row
from jiatap.tech import Tech

out = Path(globals().get("out", "build/gds"))
cells = globals().get("cells", "buffer_row_4").split(",")
out.mkdir(parents=True, exist_ok=True)
tech = Tech()

for name in cells:
    layout = pya.Layout()
    layout.technology_name = tech.files["technology"]
    layout.dbu = 0.001
    stages = int(name.rsplit("_", 1)[1])
    cell, ports, _ = buffer_row(layout, BufferRowParams(stages), tech, name)
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            pass
    layout.write(str(out / f"{name}.gds"))
    print(f"{name}: {cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um, ports {len(ports)}")
