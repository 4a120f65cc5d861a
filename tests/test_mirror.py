# ============================================================================
# test_mirror.py : mirror pattern, parameters, estimate and drawn cells
# ============================================================================
import json
import re
import sys
from fractions import Fraction

import pytest

from jiatap import cells as library
from jiatap.checks import area
from jiatap.checks.estimates import mirror as estimate
from jiatap.pcell import ParameterError
from jiatap.primitives.mirror import (MirrorParams, bus_span, devices, params_from, pattern,
                                      port_names, spread)
from jiatap.primitives.row import sequence
from jiatap.tech import KitError, Tech

from .conftest import ROOT, klayout_build as build, read_cell as read

CELLS = ("mirror_1x1", "mirror_1x4", "mirror_trim")


# ---------------------------------------------------------------- cells and parameters

def test_library_cells():
    small, large, trim = (params_from(name) for name in CELLS)
    assert (small.kind, small.reference, small.outputs, small.rows) == ("nmos", 1, (1,), 1)
    assert (large.kind, large.reference, large.outputs, large.rows) == ("nmos", 1, (4,), 2)
    assert (trim.kind, trim.reference, trim.outputs, trim.rows) == ("pmos", 7, (4, 1, 2, 4), 2)
    assert port_names(large) == ["IN", "OUT"]
    assert port_names(trim) == ["IN", "BASE", "OUT1", "OUT2", "OUT4"]
    assert (small.rail, trim.rail) == ("VSS", "VDD")


def test_registry_finds_the_family():
    assert library.family("mirror_trim").module == "jiatap.primitives.mirror"


def test_overrides_are_read():
    params = params_from("mirror_trim", "outputs=2/3/6,reference=2,finger_width=2.5,ring=0")
    assert params.outputs == (2, 3, 6)
    assert params.reference == 2
    assert params.finger_width == pytest.approx(2.5)
    assert params.ring is False
    # new weights name their ports by weight again
    assert port_names(params) == ["IN", "OUT2", "OUT3", "OUT6"]
    kept = params_from("mirror_trim", "reference=5,rows=1")
    assert (kept.reference, kept.rows) == (5, 1)
    assert port_names(kept) == ["IN", "BASE", "OUT1", "OUT2", "OUT4"]
    # the pmos unit stays where only the kind changes
    assert params_from("mirror_1x1", "kind=pmos").length == pytest.approx(1.0)


@pytest.mark.parametrize("name, text", [
    ("mirror_1x0", ""),
    ("mirror_x4", ""),
    ("mirror_1x", ""),
    ("mirror_trim", "width=2"),
    ("mirror_trim", "finger_width=wide"),
    ("mirror_trim", "outputs=1/two/4"),
    ("mirror_trim", "ring=maybe"),
    ("mirror_trim", "rows=two"),
    ("mirror_trim", "names=A/B/C/D"),
])
def test_unknown_names_and_garbled_overrides_are_refused(name, text):
    with pytest.raises(ParameterError):
        params_from(name, text)


@pytest.mark.parametrize("values, message", [
    ({"kind": "nfet"}, "kind"),
    ({"reference": 0}, "weight"),
    ({"outputs": (4, 0)}, "weight"),
    ({"outputs": (2.5,)}, "weight"),
    ({"outputs": ()}, "output"),
    ({"outputs": (2, 2)}, "differ"),
    ({"outputs": (4, 4), "names": ("BASE",)}, "1 port names"),
    ({"outputs": (4, 4), "names": ("BASE", "BASE")}, "distinct"),
    ({"outputs": (4, 4), "names": ("BASE", "IN")}, "distinct"),
    ({"outputs": (4, 4), "names": ("BASE", "VSS")}, "distinct"),
    ({"outputs": (4, 4), "names": ("BASE", "OUT 4")}, "identifiers"),
    ({"rows": 3}, "row count"),
    ({"rows": -1}, "row count"),
    ({"fingers": 3}, "even"),
    ({"fingers": 0}, "even"),
    ({"length": 0.125}, "gate length"),
])
def test_bad_parameters_are_refused(tech, values, message):
    with pytest.raises(ParameterError, match=message):
        MirrorParams(**values).check(tech)


def test_wrong_kit_is_refused():
    with pytest.raises(KitError):
        Tech(params_from("mirror_1x4", "kit=nokit").kit)


def test_equal_weights_pass_under_their_own_names(tech):
    params = MirrorParams(kind="pmos", outputs=(4, 4), names=("BASE", "OUT4"))
    params.check(tech)
    assert port_names(params) == ["IN", "BASE", "OUT4"]


# four buses need 2 x 0.145 um of via2 enclosure and three 0.41 um pitches
def test_finger_width_just_under_the_bus_span_is_refused(tech):
    assert bus_span(tech, 4) == pytest.approx(1.52)
    MirrorParams(kind="pmos", outputs=(1, 2, 4), finger_width=1.52).check(tech)
    with pytest.raises(ParameterError, match="drain buses"):
        MirrorParams(kind="pmos", outputs=(1, 2, 4), finger_width=1.5).check(tech)


# the trim mirror's five buses take 2 x 0.145 + 4 x 0.41 = 1.93 um of its 2 um finger
def test_trim_finger_holds_five_buses(tech):
    assert bus_span(tech, 5) == pytest.approx(1.93)
    params_from("mirror_trim").check(tech)
    params_from("mirror_trim", "finger_width=1.93").check(tech)
    with pytest.raises(ParameterError, match="needs 1.930 um"):
        params_from("mirror_trim", "finger_width=1.925").check(tech)


def test_two_rows_start_just_past_one_to_two():
    assert MirrorParams(outputs=(2,)).rows == 1
    assert MirrorParams(outputs=(3,)).rows == 2
    assert MirrorParams(reference=2, outputs=(4,)).rows == 1
    assert MirrorParams(reference=2, outputs=(5,)).rows == 2


def test_given_rows_override_the_ratio():
    assert MirrorParams(outputs=(4,), rows=1).rows == 1
    assert MirrorParams(outputs=(1,), rows=2).rows == 2
    assert MirrorParams(reference=7, outputs=(4, 1, 2, 4)).rows == 1


# ---------------------------------------------------------------- pattern

def centroid(rows, device):
    places = [(column, number) for number, order in enumerate(rows)
              for column, index in enumerate(order) if index == device]
    return (sum(Fraction(x) for x, _ in places) / len(places),
            sum(Fraction(y) for _, y in places) / len(places))


def test_one_to_one_is_abba():
    assert pattern(params_from("mirror_1x1")) == [[0, 1, 1, 0]]


@pytest.mark.parametrize("reference, outputs, rows", [
    (1, (1,), 0), (1, (4,), 0), (1, (1, 2, 4), 0), (1, (4, 2, 1), 0), (2, (3,), 0), (3, (2,), 0),
    (1, (7, 3), 0), (1, (3, 7), 0), (7, (4, 1, 2, 4), 2), (7, (4, 1, 2, 4), 1), (7, (4, 2, 1, 4), 2),
])
def test_every_device_shares_the_centre(reference, outputs, rows):
    params = MirrorParams(reference=reference, outputs=outputs, rows=rows)
    rows = pattern(params)
    width = len(rows[0])
    assert all(len(order) == width for order in rows)
    centre = (Fraction(width - 1, 2), Fraction(len(rows) - 1, 2))
    for device, weight in enumerate(params.weights):
        assert sum(order.count(device) for order in rows) == 2 * weight
        assert centroid(rows, device) == centre


@pytest.mark.parametrize("weights", [(1, 4), (4, 1), (1, 1, 2, 4), (4, 2, 1, 1), (7, 4, 1, 2, 4)])
def test_spread_places_each_device_by_weight(weights):
    order = spread(weights)
    assert [order.count(device) for device in range(len(weights))] == list(weights)


def test_trim_mirror_rows():
    rows = pattern(params_from("mirror_trim"))
    assert rows[0] == [0, 1, 4, 0, 3, 0, 1, 4, 0, 2, 1, 0, 4, 3, 0, 1, 4, 0]
    assert rows[1] == rows[0][::-1]


def test_one_row_trim_mirror_is_the_half_and_its_mirror_image():
    half = pattern(params_from("mirror_trim"))[0]
    assert pattern(params_from("mirror_trim", "rows=1")) == [half + half[::-1]]


def test_dummy_units_end_every_strip_and_sources_are_shared():
    params = params_from("mirror_1x4")
    for order in pattern(params):
        listed = devices(params, order)
        assert listed[0].name == listed[-1].name == "dummy"
        fingers, nets = sequence(listed, "VSS")
        assert not [finger for finger in fingers if finger.device == "isolation"]
        # an end finger and a dummy unit of two fingers on the rail at each end
        assert nets[:4] == nets[-4:] == ["VSS"] * 4
        # the units alternate drain and shared source, so no two units share a drain
        assert set(nets[3:-3:2]) == {"VSS"}
        assert nets[4:-4:2] == ["OUT", "OUT", "IN", "OUT", "OUT"]


@pytest.mark.parametrize("name", CELLS)
def test_committed_schematic_is_the_generator_output(name):
    sys.path.insert(0, str(ROOT / "xschem"))
    import mirrors
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == mirrors.schematic(name)


def test_schematic_repeats_every_unit_without_a_multiplier():
    sys.path.insert(0, str(ROOT / "xschem"))
    import mirrors
    text = mirrors.schematic("mirror_trim")
    names = re.findall(r"name=(M\w+)", text)
    for net, units in (("IN", 14), ("BASE", 8), ("OUT1", 2), ("OUT2", 4), ("OUT4", 8)):
        assert len([name for name in names if name.startswith(f"M{net}_")]) == units
    # four dummy units and four end fingers
    assert len([name for name in names if name.startswith(("MD", "ME"))]) == 8
    assert set(re.findall(r"^m=(\S+)$", text, re.M)) == {"1"}


# ---------------------------------------------------------------- estimate

def test_estimate_of_the_one_to_four_mirror_by_hand(tech):
    # Kit rules (um): Cnt_a 0.16, Cnt_c 0.07, Cnt_f 0.11, M1_b 0.18, M1_c1 0.05,
    # pSD_c1 0.03, pSD_b 0.31, pSD_j 0.30, Act_b 0.21.
    # Two rows of five units, a dummy unit at both ends, two fingers a unit and
    # two end fingers: 16 fingers a row at 2 + 0.16 + 2 x 0.11 = 2.38 um.
    result = estimate(params_from("mirror_1x4", "ring=0"), tech)
    assert [strip.fingers for strip in result.strips] == [16, 16]
    # 16 x 2.38 + 0.30 of diffusion ends + 2 x 0.03 of pSD
    assert result.width == pytest.approx(38.44)
    # a row is the 1 um finger, the 0.30 tie, a 0.44 track of dummy gate
    # contacts and 0.03 of pSD, and one 0.44 track of the gate line is shared
    assert result.height == pytest.approx(3.98)

    # p+ ring 0.31 clear and 0.36 wide on every side, 1.34 um in all
    ringed = estimate(params_from("mirror_1x4"), tech)
    assert ringed.width == pytest.approx(39.78)
    assert ringed.height == pytest.approx(5.32)
    assert ringed.area == pytest.approx(211.6296)


def test_estimate_of_the_trim_mirror_by_hand(tech):
    # Kit rules (um): NW_c 0.31, NW_e 0.24, and those of the 1:4 cell above.
    # Two rows of 18 units, a dummy unit at both ends, two fingers a unit and
    # two end fingers: 42 fingers a row at 1 + 0.16 + 2 x 0.11 = 1.38 um.
    result = estimate(params_from("mirror_trim", "ring=0"), tech)
    assert [strip.fingers for strip in result.strips] == [42, 42]
    # 42 x 1.38 + 0.30 of diffusion ends + 2 x 0.31 of well
    assert result.width == pytest.approx(58.88)
    # a row is the 2 um finger, the 0.30 tie, a 0.44 track and 0.24 of well,
    # and one 0.44 track of the gate line is shared
    assert result.height == pytest.approx(6.40)

    # the n-well ring is 0.30 + 2 x 0.24 wide on every side, 1.56 um in all
    ringed = estimate(params_from("mirror_trim"), tech)
    assert ringed.width == pytest.approx(60.44)
    assert ringed.height == pytest.approx(7.96)
    assert ringed.area == pytest.approx(481.1024)


def test_estimate_grows_by_the_pitch_of_two_units(tech):
    small = estimate(params_from("mirror_1x3", "ring=0"), tech)
    large = estimate(params_from("mirror_1x5", "ring=0"), tech)
    assert large.width - small.width == pytest.approx(2 * 2 * 2.38)
    assert large.height == pytest.approx(small.height)


# ---------------------------------------------------------------- drawn cells

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    result = build(folder, ",".join(CELLS))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds"


def boxes(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]


@pytest.mark.parametrize("name, ports", [
    ("mirror_1x1", {"IN", "OUT", "VSS"}),
    ("mirror_1x4", {"IN", "OUT", "VSS"}),
    ("mirror_trim", {"IN", "BASE", "OUT1", "OUT2", "OUT4", "VDD"}),
])
def test_ports_are_labelled_on_metal(drawn, name, ports):
    layout, cell = read(drawn, name)
    labels = set()
    for layer in (8, 30):
        index = layout.find_layer(layer, 2)
        if index is not None:
            labels |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == ports


@pytest.mark.parametrize("name", CELLS)
def test_every_unit_has_the_same_drain_metal(drawn, name):
    layout, cell = read(drawn, name)
    params = params_from(name)
    units = 2 * sum(params.weights)
    finger = params.finger_width
    # Metal2 pads over the drains are exactly one finger long
    pads = [box for box in boxes(layout, cell, 10) if abs(box.height() - finger) < 1e-6]
    assert len(pads) == units
    assert len({round(box.width(), 4) for box in pads}) == 1
    # one via2 on every pad, on the bus of its own net
    vias = boxes(layout, cell, 29)
    for pad in pads:
        assert sum(1 for via in vias if pad.contains(via.center())) == 1


@pytest.mark.parametrize("name, kind", [("mirror_1x1", "psub"), ("mirror_1x4", "psub"),
                                        ("mirror_trim", "nwell")])
def test_ring_is_promised_around_the_mirror(drawn, name, kind):
    promised = json.loads((drawn / f"{name}.rings.json").read_text())
    assert promised["cell"] == name
    assert [ring["kind"] for ring in promised["rings"]] == [kind]
    layout, cell = read(drawn, name)
    box = cell.dbbox()
    assert promised["rings"][0]["outer"] == pytest.approx([box.left, box.bottom, box.right, box.top])


@pytest.mark.parametrize("name", CELLS)
def test_drawn_area_is_within_the_estimate(drawn, name, tech):
    drawn_area = area.gds_area(drawn / f"{name}.gds", name)
    expected = estimate(params_from(name), tech).area
    assert area.within(drawn_area, expected, area.TOLERANCE)


@pytest.mark.parametrize("cells, params", [
    ("mirror_1x0", ""),
    ("mirror_trim", "finger_width=1.5"),
    ("mirror_trim", "finger_width=1.9"),
    ("mirror_trim", "rows=3"),
    ("mirror_1x4", "fingers=3"),
    ("mirror_1x4", "kit=nokit"),
    ("mirror_1x4,mirror_x", ""),
])
def test_bad_parameter_writes_nothing(tmp_path, cells, params):
    result = build(tmp_path, cells, params)
    assert result.returncode != 0
    assert not (tmp_path / "gds").exists()
