# ============================================================================
# test_build.py : generator runs under KLayout with the kit's PCells
# ============================================================================

import pytest

from jiatap.checks import area, estimates
from jiatap.primitives.buffer_row import BufferRowParams

from .conftest import klayout_build as build


@pytest.fixture(scope="module")
def row4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("row4")
    result = build(folder, "buffer_row_4")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds" / "buffer_row_4.gds"


# ---------------------------------------------------------------- bad parameters

@pytest.mark.parametrize("cells, params", [
    ("buffer_row_0", ""),
    ("buffer_row_4", "nmos_width=0.255"),
    ("buffer_row_4", "length=0.12"),
    ("buffer_row_4", "kit=nokit"),
    ("buffer_row_4,buffer_row_0", ""),
])
def test_bad_parameter_writes_nothing(tmp_path, cells, params):
    result = build(tmp_path, cells, params)
    assert result.returncode != 0
    assert not (tmp_path / "gds").exists()


# ---------------------------------------------------------------- drawn row

def test_ports_are_labelled_on_metal(row4):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(row4))
    cell = layout.cell("buffer_row_4")
    labels = set()
    for layer, datatype in ((8, 2), (10, 2)):
        index = layout.find_layer(layer, datatype)
        labels |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == {"IN", "VBP", "VBN", "VDD", "VSS", "TAP0", "TAP1", "TAP2", "TAP3", "TAP4"}


def test_every_tap_strap_is_one_shape(row4):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(row4))
    cell = layout.cell("buffer_row_4")
    index = layout.find_layer(10, 0)
    boxes = [shape.dbbox() for shape in cell.shapes(index).each()]
    tallest = max(box.height() for box in boxes)
    straps = [box for box in boxes if abs(box.height() - tallest) < 1e-6]
    # three lead stages, the replica, four stages and two end stages
    assert len(straps) == 4 + 6
    assert len({(round(box.width(), 4), round(box.height(), 4), round(box.top, 4)) for box in straps}) == 1
    pitches = sorted(round(box.left, 4) for box in straps)
    assert len({round(b - a, 4) for a, b in zip(pitches, pitches[1:])}) == 1


def test_area_check_on_a_drawn_row(row4, tmp_path, tech):
    drawn = area.gds_area(row4, "buffer_row_4")
    expected = estimates.buffer_row(BufferRowParams(4), tech).area
    report = tmp_path / "report.json"

    report.write_text('{"figures": {"buffer_row_4.area_um2": %r}}' % drawn)
    assert area.check(["buffer_row_4"], report, row4.parent) == []

    # a signoff figure 2 % away from the GDS box is refused
    report.write_text('{"figures": {"buffer_row_4.area_um2": %r}}' % (drawn * 1.02))
    assert area.check(["buffer_row_4"], report, row4.parent) == ["buffer_row_4"]
    assert abs(drawn / expected - 1) < area.TOLERANCE
