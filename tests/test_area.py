# ============================================================================
# test_area.py : shared-diffusion area estimate and its inputs
# ============================================================================
import json

import pytest

from jiatap.checks import area
from jiatap.checks.area import AreaError, StripEstimate, combine, estimate, within
from jiatap.primitives.buffer_row import BufferRowParams

from .conftest import CASES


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
    strips = [StripEstimate(name, 1, 0, 1.0, lengths[name]) for name in order]
    result = combine(strips, 2.0)
    assert result.width == pytest.approx(52.5)
    assert result.longest.name == "long"
    assert result.area == pytest.approx(105.0)


def test_no_strips_fails():
    with pytest.raises(AreaError):
        combine([], 1.0)


# ---------------------------------------------------------------- hand check

def test_estimate_of_four_stages_by_hand(tech):
    # four stages with three lead stages, the replica and two end stages: ten units
    result = estimate(BufferRowParams(4), tech)
    by_name = {strip.name: strip for strip in result.strips}
    for name in ("nmos", "pmos"):
        assert by_name[name].fingers == 52 and by_name[name].isolations == 0
    for name in ("nstarving", "pstarving"):
        assert by_name[name].fingers == 22 and by_name[name].isolations == 0

    # 22 fingers at 1.275 um, 0.30 um of diffusion ends and 0.31 um of well each side
    assert by_name["nstarving"].length == pytest.approx(22 * 1.275 + 0.30 + 0.62)
    assert result.width == pytest.approx(28.97)

    # 10.075 um of fingers, two 0.30 um ties, four 0.44 um tracks, a 0.62 um gate
    # band and 0.33 + 0.48 um of implant spacing
    assert result.height == pytest.approx(10.075 + 0.6 + 1.76 + 0.62 + 0.81)


def test_estimate_grows_by_one_stage_pitch_a_stage(tech):
    small = estimate(BufferRowParams(4), tech)
    large = estimate(BufferRowParams(32), tech)
    assert large.width - small.width == pytest.approx(28 * 2.55)
    assert large.area - small.area == pytest.approx(28 * 2.55 * small.height)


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
