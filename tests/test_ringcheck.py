# ============================================================================
# test_ringcheck.py : ring check on rings drawn here
# ============================================================================
import json

import pytest

from jiatap.checks import ringcheck

# kit layers and rules the rings below are drawn with (um)
ACTIV, METAL1, PSD, CONT = (1, 0), (8, 0), (14, 0), (6, 0)
SIZE, PITCH = 0.16, 0.34
HALF_DIFFUSION, IMPLANT = 0.15, 0.03
SPACES = {"Activ": 0.21, "Metal1": 0.18, "pSD": 0.31}
INTERVALS = 8


# ---------------------------------------------------------------- drawing

def grown(box, by):
    x0, y0, x1, y1 = box
    return [round(x0 - by, 4), round(y0 - by, 4), round(x1 + by, 4), round(y1 + by, 4)]


def promise(name, x, y, pitch=PITCH):
    """A p+ ring whose contact track starts at (x, y) and has INTERVALS pitches a side."""
    side = round(INTERVALS * PITCH, 4)
    track = [x, y, round(x + side, 4), round(y + side, 4)]
    diffusion = (grown(track, HALF_DIFFUSION), grown(track, -HALF_DIFFUSION))
    implant = (grown(track, HALF_DIFFUSION + IMPLANT), grown(track, -HALF_DIFFUSION - IMPLANT))
    layers = {"Activ": (ACTIV, *diffusion), "Metal1": (METAL1, *diffusion), "pSD": (PSD, *implant)}
    x0, y0, x1, y1 = track
    return {
        "name": name, "kind": "psub", "net": "VSS", "inner": implant[1], "outer": implant[0],
        "layers": {layer: {"gds": list(gds), "outer": outer, "inner": inner, "space": SPACES[layer]}
                   for layer, (gds, outer, inner) in layers.items()},
        "contacts": {
            "gds": list(CONT), "size": SIZE, "pitch": pitch, "track": track,
            "sides": {"bottom": grown([x0, y0, x1, y0], SIZE / 2), "right": grown([x1, y0, x1, y1], SIZE / 2),
                      "top": grown([x0, y1, x1, y1], SIZE / 2), "left": grown([x0, y0, x0, y1], SIZE / 2)},
        },
    }


def walls(outer, inner):
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    return {"bottom": (ox0, oy0, ox1, iy0), "right": (ix1, iy0, ox1, iy1),
            "top": (ox0, iy1, ox1, oy1), "left": (ox0, iy0, ix0, iy1)}


def centres(track):
    x0, y0, x1, y1 = track
    xs = [round(x0 + number * PITCH, 4) for number in range(INTERVALS + 1)]
    ys = [round(y0 + number * PITCH, 4) for number in range(1, INTERVALS)]
    return {"bottom": [(x, y0) for x in xs], "right": [(x1, y) for y in ys],
            "top": [(x, y1) for x in xs], "left": [(x0, y) for y in ys]}


def shapes(ring, drop=()):
    """Boxes of every side of the ring, by GDS layer, leaving out the sides in drop."""
    found = []
    for entry in ring["layers"].values():
        for side, box in walls(entry["outer"], entry["inner"]).items():
            if side not in drop:
                found.append((tuple(entry["gds"]), box))
    for side, points in centres(ring["contacts"]["track"]).items():
        if side not in drop:
            found += [(CONT, (x - SIZE / 2, y - SIZE / 2, x + SIZE / 2, y + SIZE / 2)) for x, y in points]
    return found


def write(folder, cell, rings, boxes, gds=True, promises=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for gds_layer, box in boxes:
        top.shapes(layout.layer(*gds_layer)).insert(db.DBox(*box))
    if gds:
        layout.write(str(folder / f"{cell}.gds"))
    if promises:
        (folder / f"{cell}.rings.json").write_text(json.dumps({"cell": cell, "rings": rings}))


def moved(boxes, old, new):
    """Move the contact centred at old to new."""
    x, y = new
    for number, (layer, box) in enumerate(boxes):
        if layer == CONT and abs((box[0] + box[2]) / 2 - old[0]) < 1e-6 and abs((box[1] + box[3]) / 2 - old[1]) < 1e-6:
            boxes[number] = (CONT, (x - SIZE / 2, y - SIZE / 2, x + SIZE / 2, y + SIZE / 2))
            return boxes
    raise AssertionError(f"no contact at {old}")


def faults_of(folder, cell):
    rings, faults = ringcheck.check_cell(folder, cell)
    return faults


# ---------------------------------------------------------------- one ring

def test_clean_ring_passes(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    assert ringcheck.check_cell(tmp_path, "case") == (1, [])


def test_gap_just_past_the_pitch_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], moved(shapes(ring), (1.02, 0.0), (1.025, 0.0)))
    faults = faults_of(tmp_path, "case")
    assert faults == ["case: contacts of ring guard: contacts 0.345 um apart on the bottom side between "
                      "(0.680, 0.000) and (1.025, 0.000), over the 0.340 um pitch"]


def test_gap_just_at_the_pitch_passes(tmp_path):
    ring = promise("guard", 0.0, 0.0, pitch=0.345)
    write(tmp_path, "case", [ring], moved(shapes(ring), (1.02, 0.0), (1.025, 0.0)))
    assert faults_of(tmp_path, "case") == []


def test_corner_gap_just_past_the_pitch_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], moved(shapes(ring), (0.0, 0.0), (0.005, 0.0)))
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1
    assert "0.345 um apart around the lower left corner" in faults[0]


def test_missing_corner_contact_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    boxes = [(layer, box) for layer, box in shapes(ring)
             if not (layer == CONT and box[0] > 2.6 and box[3] > 2.6)]
    write(tmp_path, "case", [ring], boxes)
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1
    assert "0.680 um apart around the upper right corner" in faults[0]


def test_missing_side_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring, drop={"left"}))
    faults = faults_of(tmp_path, "case")
    for layer in ("Activ", "Metal1", "pSD"):
        assert f"case: {layer} of ring guard is not one closed loop (1 piece, 0 holes)" in faults
        assert any(fault.startswith(f"case: {layer} of ring guard misses") for fault in faults)
    assert any("2.720 um apart on the left side" in fault for fault in faults)


def test_contact_of_wrong_size_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    boxes = shapes(ring) + [(CONT, (1.36, -0.08, 1.53, 0.08))]
    write(tmp_path, "case", [ring], boxes)
    assert any("is not a 0.16 um square" in fault for fault in faults_of(tmp_path, "case"))


@pytest.mark.parametrize("box, area", [
    ((2.95, 1.0, 3.0, 1.2), "0.0100"),        # apart from the ring, inside the spacing
    ((3.0, 1.0, 3.1, 1.2), "0.0100"),         # apart from the ring, across the edge of the spacing
    ((2.87, 1.0, 2.95, 1.2), "0.0160"),       # a stub on the ring that ends inside the spacing
])
def test_stray_shape_beside_the_ring_fails(tmp_path, box, area):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring) + [(METAL1, box)])
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1
    assert faults[0].startswith(f"case: Metal1 of ring guard has {area} um2 outside its annulus")


def test_strap_that_leaves_the_ring_passes(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    boxes = shapes(ring) + [(METAL1, (0.1, 1.0, 1.5, 1.2))]
    write(tmp_path, "case", [ring], boxes)
    assert faults_of(tmp_path, "case") == []


def test_ring_in_a_filled_well_passes(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    boxes = shapes(ring) + [(PSD, (0.0, 0.0, 2.72, 2.72))]
    write(tmp_path, "case", [ring], boxes)
    assert faults_of(tmp_path, "case") == []


# ---------------------------------------------------------------- abutted rings

def pair(tmp_path, drop_shared):
    left = promise("left", 0.0, 0.0)
    right = promise("right", round(INTERVALS * PITCH, 4), 0.0)
    boxes = shapes(left, drop={"right"} if drop_shared else ()) + \
        shapes(right, drop={"left"} if drop_shared else ())
    write(tmp_path, "pair", [left, right], boxes)
    return faults_of(tmp_path, "pair")


def test_abutted_rings_pass(tmp_path):
    assert pair(tmp_path, drop_shared=False) == []


def test_abutted_rings_without_their_shared_wall_fail(tmp_path):
    faults = pair(tmp_path, drop_shared=True)
    assert "pair: Metal1 of ring left is not one closed loop (1 piece, 0 holes)" in faults
    assert "pair: Metal1 of ring right is not one closed loop (1 piece, 0 holes)" in faults
    assert any(fault.startswith("pair: contacts of ring left") for fault in faults)
    assert any(fault.startswith("pair: contacts of ring right") for fault in faults)

    # the layer as a whole is still one closed loop, which alone would pass
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    merged = list(db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*METAL1))).each_merged())
    assert len(merged) == 1 and merged[0].holes() == 1


# ---------------------------------------------------------------- inputs

def test_missing_gds_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring), gds=False)
    assert faults_of(tmp_path, "case") == [f"case: no layout at {tmp_path / 'case.gds'}"]


def test_garbled_gds_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    (tmp_path / "case.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1 and "cannot be read" in faults[0]


def test_layout_without_the_cell_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "other", [ring], shapes(ring))
    (tmp_path / "other.gds").rename(tmp_path / "case.gds")
    (tmp_path / "case.rings.json").write_text(json.dumps({"cell": "case", "rings": [ring]}))
    assert faults_of(tmp_path, "case") == [f"case: layout {tmp_path / 'case.gds'} has no cell case"]


def test_missing_promise_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring), promises=False)
    assert faults_of(tmp_path, "case") == [f"case: no ring promise at {tmp_path / 'case.rings.json'}"]


def test_garbled_promise_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    (tmp_path / "case.rings.json").write_text('{"cell": "case", "rings": [{"name": ')
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1 and "cannot be read" in faults[0]


@pytest.mark.parametrize("damage, says", [
    (lambda ring: ring["layers"].pop("pSD"), "promises no pSD"),
    (lambda ring: ring["layers"]["Metal1"].update(inner=[-1.0, 0.0, 1.0, 1.0]), "not inside its outer box"),
    (lambda ring: ring["contacts"]["sides"].pop("left"), "no contact band for every side"),
    (lambda ring: ring["contacts"].update(pitch="0.34"), "no contact size and pitch"),
    (lambda ring: ring.update(kind="nokind"), "has kind 'nokind'"),
])
def test_malformed_promise_fails(tmp_path, damage, says):
    ring = promise("guard", 0.0, 0.0)
    boxes = shapes(ring)
    damage(ring)
    write(tmp_path, "case", [ring], boxes)
    faults = faults_of(tmp_path, "case")
    assert len(faults) == 1 and "is malformed" in faults[0] and says in faults[0]


def test_ring_cell_without_a_ring_fails(tmp_path):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "ring_psub_9", [], shapes(ring))
    assert faults_of(tmp_path, "ring_psub_9") == ["ring_psub_9: named as a ring cell but promises no ring"]


def test_cell_without_rings_passes(tmp_path):
    write(tmp_path, "plain", [], [(METAL1, (0.0, 0.0, 1.0, 1.0))])
    assert ringcheck.check_cell(tmp_path, "plain") == (0, [])


# ---------------------------------------------------------------- command line

def test_command_passes_a_clean_folder(tmp_path, capsys):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    write(tmp_path, "plain", [], [(METAL1, (0.0, 0.0, 1.0, 1.0))])
    assert ringcheck.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring check passed for 1 rings in 2 cells"


def test_command_fails_a_missing_side(tmp_path, capsys):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    write(tmp_path, "open", [ring], shapes(ring, drop={"top"}))
    assert ringcheck.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "open: Metal1 of ring guard is not one closed loop (1 piece, 0 holes)" in lines
    assert lines[-1] == "ring check failed for open"


def test_command_fails_a_named_cell_that_was_not_built(tmp_path, capsys):
    ring = promise("guard", 0.0, 0.0)
    write(tmp_path, "case", [ring], shapes(ring))
    assert ringcheck.main([str(tmp_path), "case", "ring_nwell_4"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ring check failed for ring_nwell_4"


def test_command_fails_an_empty_folder(tmp_path, capsys):
    assert ringcheck.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("ring check failed")


def test_command_fails_a_layout_without_promises(tmp_path, capsys):
    write(tmp_path, "plain", [], [(METAL1, (0.0, 0.0, 1.0, 1.0))], promises=False)
    assert ringcheck.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ring check failed for plain"
