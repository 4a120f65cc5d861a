# ============================================================================
# test_npn_pair.py : npn pair parameters, estimate and drawn cells
# ============================================================================
import json
import re
import sys

import pytest

from jiatap import cells as library
from jiatap.checks import area, estimates, ringcheck
from jiatap.checks.estimates import npn_pair as estimate
from jiatap.pcell import ParameterError
from jiatap.primitives import npn_pair
from jiatap.primitives.npn_pair import NpnPairParams, params_from, read_npn
from jiatap.tech import KitError, Tech

from .conftest import ROOT, klayout_build as build, read_cell as read

CELLS = ("npn_pair_1", "npn_pair_2", "npn_pair_4")


# ---------------------------------------------------------------- cells and parameters

def test_library_cells():
    assert [params_from(name).nx for name in CELLS] == [1, 2, 4]
    assert library.family("npn_pair_4").module == "jiatap.primitives.npn_pair"
    assert library.params_from("npn_pair_2").nx == 2


@pytest.mark.parametrize("name, text", [
    ("npn_pair_", ""),
    ("npn_pair_x", ""),
    ("npn_pairs_4", ""),
    ("npn_4", ""),
    ("npn_pair_4", "nx=2"),
    ("npn_pair_4", "ring=0"),
])
def test_unknown_names_and_overrides_are_refused(name, text):
    with pytest.raises(ParameterError):
        params_from(name, text)


# the kit's PCell takes 1 to 10 emitters
@pytest.mark.parametrize("nx, allowed", [(0, False), (1, True), (10, True), (11, False),
                                         (2.0, False), (True, False)])
def test_emitter_count_within_the_kit_range(tech, nx, allowed):
    params = NpnPairParams(nx=nx)
    if allowed:
        params.check(tech)
    else:
        with pytest.raises(ParameterError, match="Nx"):
            params.check(tech)


def test_wrong_kit_is_refused():
    with pytest.raises(KitError):
        Tech(params_from("npn_pair_4", "kit=nokit").kit)


# ---------------------------------------------------------------- PCell reading

def pcell_like(shapes):
    """A stand-in for the kit's PCell with Metal1 and Metal2 boxes."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("npn13G2")
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    return layout, cell


@pytest.mark.parametrize("reverse", [False, True])
def test_terminals_are_read_from_the_pcell(tech, reverse):
    collector, base, emitter = (-0.925, 1.01, 0.925, 1.25), (-0.975, -1.26, 0.975, -1.02), \
        (-0.925, -0.785, 0.925, 0.77)
    shapes = [((8, 0), (-0.35, -0.785, 0.35, 0.77)), ((8, 0), base), ((8, 0), collector),
              ((10, 0), emitter)]
    layout, cell = pcell_like(shapes[::-1] if reverse else shapes)
    device = read_npn(layout, tech, cell)
    assert (device.collector, device.base, device.emitter) == (collector, base, emitter)


@pytest.mark.parametrize("shapes", [
    [((8, 0), (-0.925, 1.01, 0.925, 1.25)), ((10, 0), (-0.925, -0.785, 0.925, 0.77))],
    [((8, 0), (-0.925, 1.01, 0.925, 1.25)), ((8, 0), (-0.975, -1.26, 0.975, -1.02))],
    [],
])
def test_pcell_without_its_terminals_is_refused(tech, shapes):
    layout, cell = pcell_like(shapes)
    with pytest.raises(KitError, match="strips"):
        read_npn(layout, tech, cell)


# ---------------------------------------------------------------- estimate

def test_estimate_of_npn_pair_4_by_hand(tech):
    # Kit rules (um): Cnt_a 0.16, Cnt_c 0.07, pSD_c1 0.03, pSD_b 0.31,
    # pSD_j 0.30, Act_b 0.21, M1_b 0.18.
    # Two outlines of 6.70 um and three emitter steps of 1.85 um, 24.50 um,
    # then 0.31 um clear and a 0.36 um ring on each side
    result = estimate(params_from("npn_pair_4"), tech)
    assert result.width == pytest.approx(25.84)
    # the 7.11 um outline and the same 1.34 um
    assert result.height == pytest.approx(8.45)
    assert result.area == pytest.approx(218.348)
    assert [strip.fingers for strip in result.strips] == [8]


def test_estimate_grows_with_the_emitters(tech):
    small, large = (estimate(params_from(name), tech) for name in ("npn_pair_1", "npn_pair_2"))
    # one more emitter on each device
    assert large.width - small.width == pytest.approx(3.70)
    assert large.height == pytest.approx(small.height)


# ---------------------------------------------------------------- schematics

@pytest.mark.parametrize("name", CELLS)
def test_committed_schematic_is_the_generator_output(name):
    sys.path.insert(0, str(ROOT / "xschem"))
    import npn_pairs
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == npn_pairs.schematic(name)


def test_schematic_holds_two_devices_without_a_multiplier():
    sys.path.insert(0, str(ROOT / "xschem"))
    import npn_pairs
    text = npn_pairs.schematic("npn_pair_4")
    assert re.findall(r"name=(Q\w+)", text) == ["QA", "QB"]
    assert re.findall(r"^Nx=(\d+)$", text, re.M) == ["4", "4"]
    assert "m=" not in text
    assert re.findall(r"lab=(\w+)\}", text)[-6:] == npn_pair.PORTS


# ---------------------------------------------------------------- drawn cells

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("npn_pairs")
    result = build(folder, ",".join(CELLS))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds"


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_on_metal(drawn, name):
    layout, cell = read(drawn, name)
    labels = {}
    for layer, metal in ((8, "Metal1"), (10, "Metal2")):
        index = layout.find_layer(layer, 2)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = metal
    assert labels == {"CA": "Metal2", "CB": "Metal2", "BA": "Metal2", "BB": "Metal2", "E": "Metal2",
                      "VSS": "Metal1"}


@pytest.mark.parametrize("name", CELLS)
def test_device_b_is_the_mirror_image_of_device_a(drawn, name):
    import klayout.db as db
    layout, cell = read(drawn, name)
    for index in layout.layer_indexes():
        # the PCell's texts read left to right in both devices
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        shapes = db.Region(shapes)
        mirrored = shapes.transformed(db.Trans(db.Trans.M90))
        assert (shapes ^ mirrored).is_empty(), f"layer {layout.get_info(index)} is not symmetric"


@pytest.mark.parametrize("name", CELLS)
def test_two_pcells_of_the_named_size(drawn, name):
    layout, cell = read(drawn, name)
    nx = params_from(name).nx
    children = [layout.cell(instance.cell_index) for instance in cell.each_inst()]
    assert len(children) == 2 and children[0].cell_index() == children[1].cell_index()
    # one emitter window per emitter, and the outline the estimate takes
    windows = list(children[0].shapes(layout.find_layer(33, 0)).each())
    assert len(windows) == nx
    box = children[0].dbbox()
    width, height = estimates.NPN_OUTLINE
    assert box.width() == pytest.approx(width + (nx - 1) * estimates.NPN_EMITTER_STEP)
    assert box.height() == pytest.approx(height)


@pytest.mark.parametrize("name", CELLS)
def test_ring_is_promised_around_the_pair(drawn, name):
    promised = json.loads((drawn / f"{name}.rings.json").read_text())
    assert promised["cell"] == name
    assert [ring["kind"] for ring in promised["rings"]] == ["psub"]
    layout, cell = read(drawn, name)
    box = cell.dbbox()
    assert promised["rings"][0]["outer"] == pytest.approx([box.left, box.bottom, box.right, box.top])
    assert ringcheck.main([str(drawn), name]) == 0


@pytest.mark.parametrize("name", CELLS)
def test_drawn_area_is_within_the_estimate(drawn, name, tech):
    drawn_area = area.gds_area(drawn / f"{name}.gds", name)
    assert area.within(drawn_area, estimate(params_from(name), tech).area, area.TOLERANCE)


@pytest.mark.parametrize("cells, params", [
    ("npn_pair_0", ""),
    ("npn_pair_11", ""),
    ("npn_pair_4", "kit=nokit"),
    ("npn_pair_4,npn_pair_x", ""),
])
def test_bad_parameter_writes_nothing(tmp_path, cells, params):
    result = build(tmp_path, cells, params)
    assert result.returncode != 0
    assert not (tmp_path / "gds").exists()
