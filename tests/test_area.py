# ============================================================================
# test_area.py : shared-diffusion area estimate and its inputs
# ============================================================================
import ast
import json

import pytest

from jiatap import cells as library
from jiatap.checks import area, estimates
from jiatap.checks.area import within
from jiatap.checks.estimates import AreaError, StripEstimate, combine
from jiatap.primitives.buffer_row import BufferRowParams

from .conftest import CASES, ROOT


# ---------------------------------------------------------------- tolerance

def test_just_inside_and_just_past_the_tolerance():
    assert within(109.9, 100.0, area.TOLERANCE)
    assert within(90.1, 100.0, area.TOLERANCE)
    assert not within(110.1, 100.0, area.TOLERANCE)
    assert not within(89.9, 100.0, area.TOLERANCE)


def test_expected_area_must_be_positive():
    with pytest.raises(AreaError):
        within(1.0, 0.0, area.TOLERANCE)


# ---------------------------------------------------------------- longest strip

@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_width_is_the_longest_strip_in_either_order(order):
    lengths = {"short": 40.0, "long": 52.5}
    strips = [StripEstimate(name, lengths[name]) for name in order]
    result = combine(strips, 2.0)
    assert result.width == pytest.approx(52.5)
    assert result.longest.name == "long"
    assert result.area == pytest.approx(105.0)


def test_no_strips_fails():
    with pytest.raises(AreaError):
        combine([], 1.0)


# ---------------------------------------------------------------- hand check

def test_estimate_of_four_stages_by_hand(tech):
    # Kit rules (um): Cnt_a 0.16, Cnt_c 0.07, Cnt_f 0.11, M1_b 0.18, M1_c1 0.05,
    # NW_c 0.31, NW_d 0.31, pSD_j 0.30, pSD_c1 0.03, pSD_e 0.30, pSD_d 0.18.
    # Four stages and six lead, replica and end stages make ten. The 0.13 um
    # strips hold 3 fingers and 2 isolations a stage and two dummies, 52
    # pitches of 0.13 + 0.16 + 2 x 0.11 = 0.51 um. The starving strips hold
    # 2 fingers a stage and two dummies, 22 pitches of 5 x 0.51 / 2 = 1.275 um.
    result = estimates.buffer_row(BufferRowParams(4), tech)
    by_name = {strip.name: strip for strip in result.strips}
    for name in ("nmos", "pmos"):
        assert (by_name[name].fingers, by_name[name].isolations) == (32, 20)
        assert by_name[name].length == pytest.approx(27.44)
    for name in ("nstarving", "pstarving"):
        assert (by_name[name].fingers, by_name[name].isolations) == (22, 0)

    # 22 x 1.275 + 0.30 of diffusion ends + 2 x 0.31 of well = 28.97
    assert result.longest.name in ("nstarving", "pstarving")
    assert result.width == pytest.approx(28.97)

    # 0.775 + 0.3 + 6 + 3 of fingers, two 0.30 ties, four 0.44 tracks, a 0.62 gate
    # band and 0.33 + 0.48 of implant spacing
    assert result.height == pytest.approx(13.865)
    assert result.area == pytest.approx(401.669, abs=1e-3)


def test_estimate_grows_by_one_stage_pitch_a_stage(tech):
    small = estimates.buffer_row(BufferRowParams(4), tech)
    large = estimates.buffer_row(BufferRowParams(32), tech)
    assert large.width - small.width == pytest.approx(28 * 2.55)
    assert large.area - small.area == pytest.approx(28 * 2.55 * small.height)


def test_trim_estimate_follows_the_given_rows(tech):
    # One row holds all 36 units and two dummy units, 78 fingers at 1.38 um,
    # with 0.30 of diffusion ends, 0.62 of well and the 1.56 um n-well ring.
    # The row is 2.0 + 0.30 + 0.44 + 0.24 high with the 0.44 gate line track.
    one = estimates.mirror(library.params_from("mirror_trim", "rows=1"), tech)
    assert [strip.fingers for strip in one.strips] == [78]
    assert one.width == pytest.approx(110.12)
    assert one.height == pytest.approx(4.98)
    two = estimates.mirror(library.params_from("mirror_trim"), tech)
    assert [strip.fingers for strip in two.strips] == [42, 42]
    assert two.area < one.area


def imported(source):
    names = []
    for node in ast.walk(ast.parse(source.read_text())):
        if isinstance(node, ast.ImportFrom):
            names.append(f"{'.' * node.level}{node.module or ''}")
        elif isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
    return names


def test_no_estimate_imports_a_generator():
    for name in ("estimates.py", "area.py"):
        modules = imported(ROOT / "jiatap" / "checks" / name)
        assert not [module for module in modules if "primitives" in module], name
    for source in (ROOT / "jiatap" / "primitives").glob("*.py"):
        modules = imported(source)
        assert not [module for module in modules if "checks" in module], source.name


# ---------------------------------------------------------------- tolerance of the command

# one cell of every family, and the mirror with named outputs on given rows
FAMILY_CELLS = ["buffer_row_4", "mirror_1x4", "mirror_trim", "diffpair_8", "npn_pair_4", "ring_psub_4",
                "ring_nwell_8"]


def box_cell(folder, name, width, height):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(folder / f"{name}.gds"))
    return area.gds_area(folder / f"{name}.gds", name)


def run_check(folder, tech, name, scale, agreement=1.0):
    expected = library.estimate(name, library.params_from(name), tech)
    drawn = box_cell(folder, name, expected.width, expected.height * scale)
    report = folder / "report.json"
    report.write_text(json.dumps({"figures": {f"{name}.area_um2": drawn * agreement}}))
    return area.check([name], report, folder)


@pytest.mark.parametrize("name", FAMILY_CELLS)
@pytest.mark.parametrize("scale, passes", [(1.098, True), (1.102, False), (0.902, True), (0.898, False)])
def test_tolerance_on_each_side_of_every_family(tmp_path, tech, name, scale, passes):
    assert run_check(tmp_path, tech, name, scale) == ([] if passes else [name])


@pytest.mark.parametrize("agreement, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_gds_and_signoff_areas_agree_to_one_percent(tmp_path, tech, agreement, passes):
    assert run_check(tmp_path, tech, "diffpair_4", 1.0, agreement) == ([] if passes else ["diffpair_4"])


# ---------------------------------------------------------------- listed misses

def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# open items\nbenches:taps  not written yet\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_pending_rows_of_the_area_check_are_read(tmp_path):
    path = pending(tmp_path, "proof:area_estimate:ring_nwell_4  ratio 1.118, 11.8 % over",
                   "proof:model  not compared yet")
    assert area.listed_misses(path) == {"ring_nwell_4": 1.118}


def drawn_at(folder, tech, name, scale):
    expected = library.estimate(name, library.params_from(name), tech)
    drawn = box_cell(folder, name, expected.width, expected.height * scale)
    report = folder / "report.json"
    report.write_text(json.dumps({"figures": {f"{name}.area_um2": drawn}}))
    return report


@pytest.mark.parametrize("scale", [1.102, 0.898])
def test_listed_miss_at_its_ratio_does_not_fail(tmp_path, tech, scale, capsys):
    report = drawn_at(tmp_path, tech, "diffpair_4", scale)
    assert area.check(["diffpair_4"], report, tmp_path, listed={"diffpair_4": scale}) == []
    assert "listed miss" in capsys.readouterr().out


# listed at 1.118: 1 % either side is 1.10682 to 1.12918
@pytest.mark.parametrize("scale, passes", [(1.1291, True), (1.1293, False), (1.1069, True), (1.1067, False),
                                           (3.355, False), (0.559, False)])
def test_listed_miss_must_stay_at_its_ratio(tmp_path, tech, scale, passes, capsys):
    report = drawn_at(tmp_path, tech, "diffpair_4", scale)
    failures = area.check(["diffpair_4"], report, tmp_path, listed={"diffpair_4": 1.118})
    assert failures == ([] if passes else ["diffpair_4"])
    if not passes:
        assert "away from the 1.118" in capsys.readouterr().out


@pytest.mark.parametrize("scale", [1.098, 0.902])
def test_listed_cell_within_the_tolerance_fails(tmp_path, tech, scale, capsys):
    report = drawn_at(tmp_path, tech, "diffpair_4", scale)
    assert area.check(["diffpair_4"], report, tmp_path, listed={"diffpair_4": scale}) == ["diffpair_4"]
    assert "must be removed" in capsys.readouterr().out


def test_listed_miss_still_needs_gds_and_signoff_to_agree(tmp_path, tech):
    expected = library.estimate("diffpair_4", library.params_from("diffpair_4"), tech)
    drawn = box_cell(tmp_path, "diffpair_4", expected.width, expected.height * 1.2)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"diffpair_4.area_um2": drawn * 1.02}}))
    assert area.check(["diffpair_4"], report, tmp_path, listed={"diffpair_4": 1.224}) == ["diffpair_4"]


def test_row_for_a_cell_not_checked_fails(tmp_path, tech):
    expected = library.estimate("diffpair_4", library.params_from("diffpair_4"), tech)
    drawn = box_cell(tmp_path, "diffpair_4", expected.width, expected.height)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"diffpair_4.area_um2": drawn}}))
    assert area.check(["diffpair_4"], report, tmp_path, listed={"diffpair_2": 1.2}) == ["diffpair_2"]


@pytest.mark.parametrize("case, message", [
    ("pending_area_no_reason.txt", "must name one cell and its ratio"),
    ("pending_area_no_ratio.txt", "must name one cell and its ratio"),
    ("pending_area_twice.txt", "listed twice"),
])
def test_garbled_pending_rows_fail(case, message):
    with pytest.raises(AreaError, match=message):
        area.listed_misses(CASES / case)


def test_bare_pending_row_fails(tmp_path):
    with pytest.raises(AreaError, match="must name one cell"):
        area.listed_misses(pending(tmp_path, "proof:area_estimate  not compared yet"))


def test_missing_pending_list_fails_the_command(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"buffer_row_4.area_um2": 131.0}}))
    assert area.main(["buffer_row_4", "--report", str(report), "--gds", str(tmp_path),
                      "--pending", str(tmp_path / "absent")]) == 1
    assert "no pending list" in capsys.readouterr().out


# ---------------------------------------------------------------- inputs

def test_missing_and_garbled_layout_fail(tmp_path):
    with pytest.raises(AreaError, match="no layout"):
        area.gds_area(tmp_path / "absent.gds", "buffer_row_4")
    with pytest.raises(AreaError, match="cannot be read"):
        area.gds_area(CASES / "garbled.gds", "buffer_row_4")


def test_missing_and_garbled_report_fail(tmp_path):
    with pytest.raises(AreaError, match="no signoff report"):
        area.reported_area(tmp_path / "report.json", "buffer_row_4")
    with pytest.raises(AreaError, match="cannot be read"):
        area.reported_area(CASES / "report_garbled.json", "buffer_row_4")
    with pytest.raises(AreaError, match="has no figure"):
        area.reported_area(CASES / "report_without_area.json", "buffer_row_4")
    with pytest.raises(AreaError, match="is not an area"):
        area.reported_area(CASES / "report_area_text.json", "buffer_row_4")


def test_report_figure_is_read(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"buffer_row_4.area_um2": 131.0}}))
    assert area.reported_area(report, "buffer_row_4") == pytest.approx(131.0)


def test_garbled_parameter_set_fails_the_command(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"buffer_row_4.area_um2": 131.0}}))
    assert area.main(["buffer_row_4", "--report", str(report), "--gds", str(tmp_path),
                      "--params", "nmos_width=wide"]) == 1
    assert area.main(["buffer_row_x", "--report", str(report), "--gds", str(tmp_path)]) == 1
    assert area.main(["buffer_row_4", "--report", str(report), "--gds", str(tmp_path),
                      "--kit", "nokit"]) == 1
    assert "error" in capsys.readouterr().out


def test_missing_layout_fails_the_command(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"buffer_row_4.area_um2": 131.0}}))
    assert area.main(["buffer_row_4", "--report", str(report), "--gds", str(tmp_path)]) == 1


# ---------------------------------------------------------------- registry

@pytest.mark.parametrize("name, function", [
    ("buffer_row_4", estimates.buffer_row), ("mirror_trim", estimates.mirror),
    ("diffpair_2", estimates.diffpair), ("npn_pair_1", estimates.npn_pair),
    ("ring_psub_8", estimates.ring), ("ring_nwell_16", estimates.ring),
])
def test_registry_finds_every_family_estimate(name, function):
    assert library.family(name).function("estimate") is function
