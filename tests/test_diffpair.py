# ============================================================================
# test_diffpair.py : pair pattern, parameters, estimate and drawn cells
# ============================================================================
import json
import re
import sys
from fractions import Fraction

import pytest

from jiatap import cells as library
from jiatap.checks import area
from jiatap.checks.estimates import diffpair as estimate
from jiatap.pcell import ParameterError
from jiatap.primitives.diffpair import (BUSES, PairParams, Stack, devices, params_from, pattern,
                                        port_names)
from jiatap.primitives.row import sequence
from jiatap.tech import KitError, Tech

from .conftest import ROOT, klayout_build as build, read_cell as read

CELLS = ("diffpair_2", "diffpair_4", "diffpair_8")


# ---------------------------------------------------------------- cells and parameters

def test_library_cells():
    assert [params_from(name).fingers for name in CELLS] == [2, 4, 8]
    params = params_from("diffpair_8")
    assert (params.kind, params.finger_width, params.length, params.ring) == ("nmos", 2.0, 0.5, True)
    assert port_names(params) == ["INP", "INN", "DA", "DB", "S", "VSS"]
    assert port_names(params_from("diffpair_4", "kind=pmos"))[-1] == "VDD"


def test_registry_finds_the_family():
    assert library.family("diffpair_8").module == "jiatap.primitives.diffpair"
    assert library.params_from("diffpair_4").fingers == 4


def test_overrides_are_read():
    params = params_from("diffpair_4", "kind=pmos,finger_width=1.5,length=0.13,ring=0")
    assert (params.kind, params.finger_width, params.length, params.ring) == ("pmos", 1.5, 0.13, False)


@pytest.mark.parametrize("name, text", [
    ("diffpair_", ""),
    ("diffpair_x", ""),
    ("diffpair_-4", ""),
    ("pair_4", ""),
    ("diffpair_4", "fingers=8"),
    ("diffpair_4", "width=2"),
    ("diffpair_4", "length=long"),
    ("diffpair_4", "ring=maybe"),
])
def test_unknown_names_and_garbled_overrides_are_refused(name, text):
    with pytest.raises(ParameterError):
        params_from(name, text)


@pytest.mark.parametrize("values, message", [
    ({"fingers": 0}, "finger count"),
    ({"fingers": 1}, "finger count"),
    ({"fingers": 3}, "multiple"),
    ({"fingers": 6}, "multiple"),
    ({"fingers": 4.0}, "finger count"),
    ({"fingers": 4, "kind": "nfet"}, "kind"),
    ({"fingers": 4, "length": 0.125}, "gate length"),
])
def test_bad_parameters_are_refused(tech, values, message):
    with pytest.raises(ParameterError, match=message):
        PairParams(**values).check(tech)


def test_wrong_kit_is_refused():
    with pytest.raises(KitError):
        Tech(params_from("diffpair_4", "kit=nokit").kit)


# three buses need 2 x 0.145 um of via2 enclosure and two 0.41 um pitches
def test_finger_width_just_under_the_bus_span_is_refused(tech):
    PairParams(4, finger_width=1.11).check(tech)
    with pytest.raises(ParameterError, match="buses"):
        PairParams(4, finger_width=1.1).check(tech)


# ---------------------------------------------------------------- pattern

def centroid(order, side):
    places = [Fraction(column) for column, name in enumerate(order) if name == side]
    return sum(places) / len(places)


def test_patterns_of_the_three_cells():
    assert [pattern(params_from(name)) for name in CELLS] == [
        ["A", "B"], ["A", "B", "B", "A"], ["A", "B", "B", "A", "A", "B", "B", "A"]]


@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_both_sides_share_the_centre(fingers):
    order = pattern(PairParams(fingers))
    assert order.count("A") == order.count("B") == fingers // 2
    assert centroid(order, "A") == centroid(order, "B") == Fraction(len(order) - 1, 2)
    assert order == order[::-1]


def test_lone_units_are_mirror_images():
    order = pattern(PairParams(2))
    assert [{"A": "B", "B": "A"}[side] for side in order[::-1]] == order


@pytest.mark.parametrize("name", CELLS)
def test_every_drain_lies_between_two_fingers_of_its_own_side(name):
    params = params_from(name)
    fingers, nets = sequence(devices(params), params.rail)
    assert [finger.device for finger in (fingers[0], fingers[-1])] == ["dummy", "dummy"]
    assert not [finger for finger in fingers if finger.device == "isolation"]
    assert nets[0] == nets[-1] == "VSS"
    gates = {"DA": "INP", "DB": "INN"}
    for index, net in enumerate(nets):
        if net in gates:
            assert fingers[index - 1].gate == fingers[index].gate == gates[net]
    # sources alternate with drains, so every unit meets its neighbours on S
    assert set(nets[1:-1:2]) == {"S"}
    assert nets.count("DA") == nets.count("DB") == params.units


# ---------------------------------------------------------------- schematic

@pytest.mark.parametrize("name", CELLS)
def test_committed_schematic_is_the_generator_output(name):
    sys.path.insert(0, str(ROOT / "xschem"))
    import diffpairs
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == diffpairs.schematic(name)


def test_schematic_repeats_every_unit_without_a_multiplier():
    sys.path.insert(0, str(ROOT / "xschem"))
    import diffpairs
    text = diffpairs.schematic("diffpair_8")
    names = re.findall(r"name=(M\w+)", text)
    assert len([name for name in names if name.startswith("MA_")]) == 4
    assert len([name for name in names if name.startswith("MB_")]) == 4
    assert len([name for name in names if name.startswith("MD_")]) == 2
    assert set(re.findall(r"^m=(\S+)$", text, re.M)) == {"1"}
    assert "written by diffpairs.py" in text.splitlines()[6]


# ---------------------------------------------------------------- estimate

def test_estimate_of_the_eight_finger_pair_by_hand(tech):
    # Kit rules (um): Cnt_a 0.16, Cnt_c 0.07, Cnt_f 0.11, M1_b 0.18, M1_c1 0.05,
    # pSD_c1 0.03, pSD_b 0.31, pSD_j 0.30, Act_b 0.21.
    # Sixteen fingers and two dummies at 0.5 + 0.16 + 2 x 0.11 = 0.88 um.
    result = estimate(params_from("diffpair_8", "ring=0"), tech)
    assert result.strips[0].fingers == 18
    # 18 x 0.88 + 0.30 of diffusion ends + 2 x 0.03 of pSD
    assert result.width == pytest.approx(16.20)
    # the 2 um finger, and on each side a 0.44 gate line track, the 0.30 tie
    # and 0.03 of pSD
    assert result.height == pytest.approx(3.54)

    # p+ ring 0.31 clear and 0.36 wide on every side, 1.34 um in all
    ringed = estimate(params_from("diffpair_8"), tech)
    assert ringed.width == pytest.approx(17.54)
    assert ringed.height == pytest.approx(4.88)
    assert ringed.area == pytest.approx(85.5952)


def test_estimate_grows_by_four_fingers_for_two_a_side(tech):
    small = estimate(params_from("diffpair_4", "ring=0"), tech)
    large = estimate(params_from("diffpair_8", "ring=0"), tech)
    assert large.width - small.width == pytest.approx(8 * 0.88)
    assert large.height == pytest.approx(small.height)


def test_pmos_estimate_takes_the_well_margins(tech):
    nmos = estimate(params_from("diffpair_4", "ring=0"), tech)
    pmos = estimate(params_from("diffpair_4", "ring=0,kind=pmos"), tech)
    assert pmos.width - nmos.width == pytest.approx(2 * (0.31 - 0.03))
    assert pmos.height - nmos.height == pytest.approx(2 * (0.24 - 0.03))


# ---------------------------------------------------------------- drawn cells

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    result = build(folder, ",".join(CELLS))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds"


def boxes(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def labels(layout, cell):
    found = {}
    for layer in (8, 30):
        index = layout.find_layer(layer, 2)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = layer
    return found


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_on_metal(drawn, name):
    layout, cell = read(drawn, name)
    assert labels(layout, cell) == {"INP": 8, "INN": 8, "DA": 30, "DB": 30, "S": 30, "VSS": 8}


@pytest.mark.parametrize("name", CELLS)
def test_both_drains_have_the_same_metal(drawn, name, tech):
    layout, cell = read(drawn, name)
    params = params_from(name)
    at = Stack(tech, params)
    finger = params.finger_width

    # Metal2 pads over every drain and source, all of one size
    pads = [box for box in boxes(layout, cell, 10) if abs(box.height() - finger) < 1e-6]
    assert len(pads) == 2 * params.units + (2 * params.units + 1)
    assert len({round(box.width(), 4) for box in pads}) == 1

    # one via2 on every pad, on the bus of its own net
    buses = at.buses(tech)
    vias = boxes(layout, cell, 29)
    on_bus = {net: 0 for net in BUSES}
    for pad in pads:
        inside = [via for via in vias if pad.contains(via.center())]
        assert len(inside) == 1
        net = next(net for net, y in buses.items() if abs(inside[0].center().y - y) < 1e-6)
        on_bus[net] += 1
    assert on_bus == {"DA": params.units, "DB": params.units, "S": 2 * params.units + 1}

    # the drain buses are one length and mirror images about the strip's centre
    rails = [box for box in boxes(layout, cell, 30) if abs(box.height() - 0.2) < 1e-6
             and box.width() > 1.0]
    by_net = {net: next(box for box in rails if abs(box.center().y - y) < 1e-6) for net, y in buses.items()}
    assert by_net["DA"].width() == pytest.approx(by_net["DB"].width())
    assert by_net["DA"].left == pytest.approx(by_net["DB"].left)
    middle = (at.strip[0] + at.strip[1]) / 2
    assert by_net["DA"].center().y - middle == pytest.approx(middle - by_net["DB"].center().y)


@pytest.mark.parametrize("name", CELLS)
def test_gate_lines_are_one_length_and_mirror_images(drawn, name, tech):
    layout, cell = read(drawn, name)
    at = Stack(tech, params_from(name))
    metal = boxes(layout, cell, 8)
    lines = [next(box for box in metal if abs(box.center().y - y) < 1e-6 and box.height() < 0.2
                  and box.width() > 1.0) for y in at.lines]
    assert lines[0].width() == pytest.approx(lines[1].width())
    assert lines[0].left == pytest.approx(lines[1].left)
    middle = (at.strip[0] + at.strip[1]) / 2
    assert middle - lines[0].center().y == pytest.approx(lines[1].center().y - middle)


@pytest.mark.parametrize("name", CELLS)
def test_ring_is_promised_around_the_pair(drawn, name):
    promised = json.loads((drawn / f"{name}.rings.json").read_text())
    assert promised["cell"] == name
    assert [ring["kind"] for ring in promised["rings"]] == ["psub"]
    layout, cell = read(drawn, name)
    box = cell.dbbox()
    assert promised["rings"][0]["outer"] == pytest.approx([box.left, box.bottom, box.right, box.top])


@pytest.mark.parametrize("name", CELLS)
def test_drawn_area_is_within_the_estimate(drawn, name, tech):
    drawn_area = area.gds_area(drawn / f"{name}.gds", name)
    expected = estimate(params_from(name), tech).area
    assert area.within(drawn_area, expected, area.TOLERANCE)


def test_pair_without_a_ring_promises_none(tmp_path, tech):
    result = build(tmp_path, "diffpair_4", "ring=0,kind=pmos")
    assert result.returncode == 0, result.stdout + result.stderr
    promised = json.loads((tmp_path / "gds" / "diffpair_4.rings.json").read_text())
    assert promised["rings"] == []
    drawn_area = area.gds_area(tmp_path / "gds" / "diffpair_4.gds", "diffpair_4")
    expected = estimate(params_from("diffpair_4", "ring=0,kind=pmos"), tech).area
    assert area.within(drawn_area, expected, area.TOLERANCE)


NARROW = "finger_width=1.11,length=0.13"


def narrow_miss(name, drawn, estimate, over):
    reason = (f"listed miss: {name} of 1.11 um fingers at L = 0.13 um is drawn {drawn} um2, {over} % "
              f"over its {estimate} um2 estimate, because the fixed gaps and the ring's growth to whole "
              "contact pitches weigh more beside a narrow finger")
    return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("name", [narrow_miss("diffpair_2", 21.2, 19.0, 11.7),
                                  narrow_miss("diffpair_8", 48.4, 43.4, 11.5)])
def test_narrow_short_pair_is_within_the_estimate(tmp_path, tech, name):
    result = build(tmp_path, name, NARROW)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn_area = area.gds_area(tmp_path / "gds" / f"{name}.gds", name)
    assert area.within(drawn_area, estimate(params_from(name, NARROW), tech).area, area.TOLERANCE)


@pytest.mark.parametrize("cells, params", [
    ("diffpair_6", ""),
    ("diffpair_4", "finger_width=1.1"),
    ("diffpair_4", "kind=nfet"),
    ("diffpair_4", "kit=nokit"),
    ("diffpair_4,diffpair_x", ""),
])
def test_bad_parameter_writes_nothing(tmp_path, cells, params):
    result = build(tmp_path, cells, params)
    assert result.returncode != 0
    assert not (tmp_path / "gds").exists()
