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
    # four stages, the replica and the end load: six units
    result = estimate(BufferRowParams(4), tech)
    by_name = {strip.name: strip for strip in result.strips}
    assert by_name["pmos"].fingers == 31 and by_name["pmos"].isolations == 5
    assert by_name["nmos"].fingers == 31 and by_name["nmos"].isolations == 11
    assert by_name["starving"].fingers == 14 and by_name["starving"].isolations == 0

    # 14 fingers at 1.275 um, 0.30 um of diffusion ends and 0.31 um of well each side
    assert by_name["starving"].length == pytest.approx(14 * 1.275 + 0.30 + 0.62)
    assert result.width == pytest.approx(18.77)

    # 3.2 um of fingers, two 0.30 um ties, six 0.44 um tracks, 0.24 + 0.33 um of implant
    assert result.height == pytest.approx(3.2 + 0.6 + 2.64 + 0.24 + 0.33)


def test_estimate_grows_with_stages(tech):
    small = estimate(BufferRowParams(4), tech).area
    large = estimate(BufferRowParams(32), tech).area
    assert large > 4 * small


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
