# ============================================================================
# test_rings.py : ring generator, its promises and the built ring cells
# ============================================================================
import json

import pytest

from jiatap import cells as library
from jiatap.checks import area, estimates, ringcheck
from jiatap.pcell import ParameterError
from jiatap.primitives import rings
from jiatap.route import Router
from jiatap.tech import KitError, Tech

from .conftest import ROOT, klayout_build, read_cell

CELLS = ["ring_psub_4", "ring_psub_8", "ring_psub_16", "ring_nwell_4", "ring_nwell_8", "ring_nwell_16"]


# ---------------------------------------------------------------- rules

def test_widths_from_the_rules(tech):
    # 0.16 um contact, 0.07 um diffusion around it, then 0.03 um of pSD or 0.24 um of NWell
    assert rings.diffusion_width(tech) == pytest.approx(0.30)
    assert rings.width(tech, "psub") == pytest.approx(0.36)
    assert rings.width(tech, "nwell") == pytest.approx(0.78)
    assert rings.width(tech) == pytest.approx(0.78)
    assert rings.pitch(tech) == pytest.approx(0.34)


@pytest.mark.parametrize("order", [("psub", "nwell"), ("nwell", "psub")])
@pytest.mark.parametrize("wider", ["psub", "nwell"])
def test_width_without_a_kind_is_the_wider(tech, monkeypatch, order, wider):
    monkeypatch.setattr(rings, "KINDS", order)
    monkeypatch.setattr(rings, "enclosure", lambda tech, kind: 0.5 if kind == wider else 0.1)
    assert rings.width(tech) == pytest.approx(rings.width(tech, wider)) == pytest.approx(1.3)


@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("inner", [(0, 0, 4, 4), (1.003, 2.0, 7.5, 5.2), (-3.0, -1.0, 9.0, 0.0)])
def test_clear_box_grows_to_whole_pitches(tech, kind, inner):
    x0, y0, x1, y1 = rings.fit(tech, kind, inner)
    assert x0 <= inner[0] and y0 <= inner[1] and x1 >= inner[2] and y1 >= inner[3]
    offset = rings.diffusion_width(tech) + 2 * rings.enclosure(tech, kind)
    for low, high, wanted in ((x0, x1, inner[2] - inner[0]), (y0, y1, inner[3] - inner[1])):
        run = (high - low + offset) / rings.pitch(tech)
        assert run == pytest.approx(round(run))
        assert high - low - wanted < rings.pitch(tech) + tech.grid
        for value in (low, high):
            assert value / tech.grid == pytest.approx(round(value / tech.grid))


@pytest.mark.parametrize("inner", [(0, 0, 0.3, 4), (0, 0, 4, 0.3)])
def test_clear_box_under_the_spacing_is_refused(tech, inner):
    with pytest.raises(ParameterError, match="clear box"):
        rings.fit(tech, "psub", inner)


def test_unknown_kind_is_refused(tech):
    with pytest.raises(ParameterError, match="unknown ring kind"):
        rings.width(tech, "ntap")


# ---------------------------------------------------------------- names

def test_names_give_kind_and_size():
    params = library.params_from("ring_nwell_16")
    assert (params.kind, params.size, params.kit) == ("nwell", 16, "ihp-sg13g2")
    assert library.params_from("ring_psub_4").kind == "psub"


@pytest.mark.parametrize("name, text", [
    ("ring_psub_x", ""),
    ("ring_ntap_4", ""),
    ("ring_psub_4", "size=8"),
    ("ring_psub_4", "net=VDD"),
])
def test_bad_names_are_refused(name, text):
    with pytest.raises(ParameterError):
        library.params_from(name, text)


def test_wrong_kit_is_refused():
    params = library.params_from("ring_psub_4", "kit=nokit")
    with pytest.raises(KitError, match="nokit"):
        Tech(params.kit)


def test_too_small_a_ring_cell_is_refused(tech):
    with pytest.raises(ParameterError, match="under"):
        rings.RingParams("nwell", 0).check(tech)


# ---------------------------------------------------------------- built ring cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    result = klayout_build(folder, ",".join(CELLS))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds"


def region(layout, cell, tech, name):
    import klayout.db as db
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def promise_of(folder, name):
    return json.loads((folder / f"{name}.rings.json").read_text())["rings"][0]


def clear_box(promised):
    import klayout.db as db
    x0, y0, x1, y1 = (round(value * 1000) for value in promised["inner"])
    return db.Region(db.Box(x0, y0, x1, y1))


@pytest.mark.parametrize("name", CELLS)
def test_every_ring_cell_keeps_its_promise(built, name):
    assert ringcheck.check_cell(built, name) == (1, [])


@pytest.mark.parametrize("name", CELLS)
def test_ring_cell_is_labelled_on_its_metal(built, tech, name):
    import klayout.db as db
    layout, cell = read_cell(built, name)
    net = rings.NETS[library.params_from(name).kind]
    index = layout.find_layer(*tech.layer("Metal1.pin"))
    texts = {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}
    assert sorted(texts) == sorted([net, *rings.TIED_PORTS])

    # the gate and the drain are wires of their own, apart from the ring's metal
    metal = region(layout, cell, tech, "Metal1")
    def piece(label):
        spot = texts[label]
        return metal.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1)))
    assert piece(net).count() == 1
    for port in rings.TIED_PORTS:
        assert piece(port).count() == 1
        assert not piece(port).interacting(piece(net))


@pytest.mark.parametrize("name", CELLS)
def test_enclosed_strip_sits_in_the_clear_box(built, tech, name):
    layout, cell = read_cell(built, name)
    promised = promise_of(built, name)
    kind = library.params_from(name).kind
    device = rings.TIED[kind][0]
    instances = [instance for instance in cell.each_inst() if instance.cell.basic_name() == device]
    assert len(instances) == 1
    box = instances[0].dbbox()
    x0, y0, x1, y1 = promised["inner"]
    assert x0 < box.left and box.right < x1 and y0 < box.bottom and box.top < y1

    # the ring's outer edge is still the cell's outline
    outline = cell.dbbox()
    assert [round(value, 4) for value in (outline.left, outline.bottom, outline.right, outline.top)] \
        == pytest.approx(promised["outer"])


@pytest.mark.parametrize("name", CELLS)
def test_enclosed_strip_has_no_tie_of_its_own(built, tech, name):
    # a p+ tie in the p+ ring or an n+ tie in the n-well would tie the body past the ring
    layout, cell = read_cell(built, name)
    kind = library.params_from(name).kind
    inside = region(layout, cell, tech, "Activ") & clear_box(promise_of(built, name))
    implant = region(layout, cell, tech, "pSD")
    ties = inside & implant if kind == "psub" else inside - implant
    assert inside.area() > 0
    assert ties.is_empty()


def test_n_well_fills_the_clear_box(built, tech):
    for name in CELLS:
        if library.params_from(name).kind != "nwell":
            continue
        layout, cell = read_cell(built, name)
        clear = clear_box(promise_of(built, name))
        assert (clear - region(layout, cell, tech, "NWell")).is_empty()


# The strip needs 2.96 um with its margin, so 2 um is refused and 3 um is drawn.
@pytest.mark.parametrize("kind", rings.KINDS)
def test_clear_box_too_small_for_the_strip_is_refused(tmp_path, kind):
    result = klayout_build(tmp_path, f"ring_{kind}_2")
    assert result.returncode != 0
    assert f"a {kind} ring cell needs a clear box of at least 2.96 um" in result.stdout + result.stderr
    assert not (tmp_path / "gds" / f"ring_{kind}_2.gds").exists()


def test_least_clear_box_for_the_strip_is_drawn(tmp_path):
    names = [f"ring_{kind}_3" for kind in rings.KINDS]
    result = klayout_build(tmp_path, ",".join(names))
    assert result.returncode == 0, result.stdout + result.stderr
    for name in names:
        assert ringcheck.check_cell(tmp_path / "gds", name) == (1, [])


@pytest.mark.parametrize("name", CELLS)
def test_schematic_ties_the_body_to_the_ring_net(name):
    netlist = ROOT / "build" / "xschem" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists")
    kind = library.params_from(name).kind
    net = rings.NETS[kind]
    device, finger_width, length = rings.TIED[kind]
    lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert f"**.subckt {name} G D {net}" in netlist.read_text()
    main = [line for line in lines if line[0] == "XM1"]
    assert main == [["XM1", "D", "G", net, net, f"sg13_lv_{device}", "w=2u", "l=0.13u", "ng=2", "m=1"]]
    dummies = [line for line in lines if line[0] != "XM1"]
    assert len(dummies) == 2 and all(line[1:5] == [net] * 4 for line in dummies)


@pytest.mark.parametrize("kind", rings.KINDS)
def test_ring_around_a_callers_box(tmp_path, tech, kind):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("host")
    inner = (1.003, 2.0, 7.5, 5.2)
    promised = rings.ring(Router(layout, cell, tech), tech, kind, inner, "BULK", "guard")
    assert (promised.name, promised.kind, promised.net) == ("guard", kind, "BULK")
    assert promised.outer == rings.outer(tech, kind, inner)
    assert cell.dbbox().left == pytest.approx(promised.outer[0])
    assert cell.dbbox().top == pytest.approx(promised.outer[3])
    layout.write(str(tmp_path / "host.gds"))
    (tmp_path / "host.rings.json").write_text(json.dumps({"cell": "host", "rings": [promised.as_dict()]}))
    assert ringcheck.check_cell(tmp_path, "host") == (1, [])


def test_promise_lists_every_layer(tech):
    promised = rings.promise(tech, "nwell", (0, 0, 4, 4), "VDD", "guard").as_dict()
    assert sorted(promised["layers"]) == ["Activ", "Metal1", "NWell"]
    assert promised["layers"]["NWell"]["gds"] == list(tech.layer("NWell"))
    assert promised["contacts"]["pitch"] == pytest.approx(0.34)
    assert sorted(promised["contacts"]["sides"]) == sorted(rings.SIDES)
    assert json.loads(json.dumps(promised)) == promised


# ---------------------------------------------------------------- area

def test_estimate_of_ring_psub_4_by_hand(tech):
    # Kit rules (um): Cnt_a 0.16, Cnt_c 0.07, pSD_c1 0.03. The ring is 0.16 +
    # 2 x 0.07 of diffusion and 2 x 0.03 of pSD, 0.36 um wide, so a side is
    # 4 + 2 x 0.36 = 4.72 um.
    estimate = estimates.ring(library.params_from("ring_psub_4"), tech)
    assert estimate.width == pytest.approx(4.72)
    assert estimate.area == pytest.approx(22.2784)


def test_estimate_of_ring_nwell_8_by_hand(tech):
    # NW_e 0.24: a ring of 0.30 + 2 x 0.24 = 0.78 um, a side of 8 + 1.56 = 9.56 um
    estimate = estimates.ring(library.params_from("ring_nwell_8"), tech)
    assert estimate.height == pytest.approx(9.56)
    assert estimate.area == pytest.approx(91.3936)


# The generator grows the clear box to whole contact pitches of 0.34 um on
# every side, which the hand rule leaves out.
MISSES = {
    "ring_nwell_4": "listed miss: ring_nwell_4 is drawn 5.88 um a side, 34.57 um2, 11.8 % over "
                    "its 30.91 um2 estimate, because the 4 um clear box grows by 0.32 um to whole "
                    "contact pitches",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES
    else name for name in CELLS])
def test_drawn_ring_is_within_the_estimate(built, tmp_path, tech, name, capsys):
    measured = area.gds_area(built / f"{name}.gds", name)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {f"{name}.area_um2": measured}}))
    assert area.check([name], report, built) == [], capsys.readouterr().out


def test_built_ring_cells_pass_the_check(built, capsys):
    assert ringcheck.main([str(built)] + CELLS) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring check passed for 6 rings in 6 cells"
