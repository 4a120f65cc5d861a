# ============================================================================
# test_sizing.py : the block's sizing against hand-worked numbers
# ============================================================================
import re
from dataclasses import replace
from pathlib import Path

import pytest

from jiatap.tdc import sizing
from jiatap.tdc.sizing import Measured, SizingError, Targets, Trim

CASE = Path(__file__).parent / "cases" / "sizing_measured.toml"


@pytest.fixture
def measured():
    return Measured(CASE)


def edited(pattern, replacement):
    text = CASE.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, pattern
    return Measured(CASE, text=changed)


# ---------------------------------------------------------------- hand calculations

def test_rppd_segment_from_the_kit_model():
    # 10,612.5 ohm less two heads of 70 ohm um / 0.5 um, at 260 ohm per
    # square of 0.506 um: 10,472.5 x 0.506 / 260 = 20.381 um
    assert sizing.rppd_length(10612.5, 0.5) == pytest.approx(20.381, abs=0.001)


def test_stage_delay_is_linear_in_one_over_the_current(measured):
    # between 7.7 uA (74.3 ps) and 10.8 uA (63.5 ps) at tt, 27 C:
    # share (1/7.7 - 1/8.2) / (1/7.7 - 1/10.8) = 0.2124, 74.3 - 0.2124 x 10.8
    assert sizing.stage_delay(measured, "tt_27", 8.2) == pytest.approx(72.01, abs=0.01)


def test_stage_delay_below_the_sweep_scales_as_one_over_the_current(measured):
    assert sizing.stage_delay(measured, "tt_27", 2.0) == pytest.approx(113.7 * 2, abs=1e-9)


def test_stage_delay_above_the_sweep_fails(measured):
    with pytest.raises(SizingError, match="outside the measured sweep"):
        sizing.stage_delay(measured, "tt_27", 40.1)


def test_units_of_every_code():
    trim = Trim(7, 4, (1, 2, 4))
    assert [trim.units(code) for code in trim.codes] == [4, 5, 6, 7, 8, 9, 10, 11]
    assert trim.total == 18


def test_line_delay_of_one_code(measured):
    # tt, 27 C, 9.943 uA / 7 x 7 units = 9.943 uA: share (1/7.7 - 1/9.943)
    # / (1/7.7 - 1/10.8) = 0.7858, T = 74.3 - 0.7858 x 10.8 = 65.813 ps, x 32
    delays = sizing.line_delays(measured, "tt_27", Trim(7, 4, (1, 2, 4)))
    assert delays[3] == pytest.approx(2.1060, abs=0.0005)


def test_gate_load_of_the_row():
    # 38 x 2 x 3 um x 0.895 um = 204.06 um2 at 3.9 x 8.854e-12 / 2.2404 nm
    # = 15.41 fF/um2
    assert sizing.gate_capacitance_pf("nmos", 204.06) == pytest.approx(3.145, abs=0.002)


def test_extraction_factor_takes_the_slowest_corner(measured):
    # 94.63 / 87.5 at ss, -40 C against 76.04 / 71.83 and 60.47 / 59.2
    assert sizing.extraction_factor(measured) == pytest.approx(1.08149, abs=1e-5)


# ---------------------------------------------------------------- the trim

def test_trim_is_chosen_for_the_widest_room(measured):
    trim = sizing.choose_trim(measured, Targets())
    assert (trim.reference, trim.base, trim.bits) == (7, 4, (1, 2, 4))
    assert trim.down == pytest.approx(0.285, abs=0.002)
    assert trim.up == pytest.approx(0.372, abs=0.002)


@pytest.mark.parametrize("bases, references", [((4, 4), (6, 7)), ((4, 5), (7, 8))])
def test_the_wider_room_wins_wherever_it_comes_in_the_search(measured, bases, references):
    # room 1.372 for base 4 and reference 7 against 1.176 for (4, 6) and
    # 1.255 for (5, 8), once after and once before the other
    trim = sizing.choose_trim(measured, replace(Targets(), bases=bases, references=references))
    assert (trim.base, trim.reference) == (4, 7)


@pytest.mark.parametrize("field, value", [("step_max", 1.02), ("fast_code_max_ns", 2.0),
                                          ("slow_code_min_ns", 3.5)])
def test_a_trim_rule_past_reach_names_its_target(measured, field, value):
    with pytest.raises(SizingError, match=field):
        sizing.choose_trim(measured, replace(Targets(), **{field: value}))


def test_the_loop_leg_takes_the_most_units_inside_the_chain_budget(measured):
    # at the extracted line's code 5 at tt, 27 C: 9.943 x (1 + L/7) +
    # 9.943 / 7 x 9 x 1.026 x 2.021 + 0.29 is 39.58 uA with L = 2 and
    # 38.16 uA with L = 1
    chain = next(size for size in sizing.size(measured).sizes if size.name == "chain_ua").value
    assert chain == pytest.approx(39.58, abs=0.01)
    with pytest.raises(SizingError, match="gives 1; run the trim study again"):
        sizing.size(measured, replace(Targets(), chain_max_ua=39.57))
    with pytest.raises(SizingError, match="chain_max_ua"):
        sizing.size(measured, replace(Targets(), chain_max_ua=38.15))


def test_starving_mismatch_just_past_the_target_fails(measured):
    with pytest.raises(SizingError, match="mismatch_max_pct"):
        sizing.size(measured, replace(Targets(), mismatch_max_pct=1.85))


def test_a_resistor_run_on_other_segments_fails():
    with pytest.raises(SizingError, match="run the trim study again"):
        sizing.size(edited(r'^"tt_27"  = 9\.943$', '"tt_27"  = 9.5'))


# ---------------------------------------------------------------- measured figures

@pytest.mark.parametrize("pattern, replacement, message", [
    (r'^"tt_27"  = 9\.943$', "", "reference.current_ua.tt_27 is missing"),
    (r'^"tt_27"  = 9\.943$', '"tt_27"  = "9.943 uA"', "not a number"),
    (r'^"tt_27"  = 9\.943$', '"tt_27"  = -9.943', "above zero"),
    (r'^"tt_27"   = \[113\.7, ', '"tt_27"   = [', "must be 8 numbers"),
    (r'^run          = "trim-study-20261223-0910"$', "", "reference.run is missing"),
    (r'^run          = "trim-study-20261223-0910"$', 'run          = ""', "names no run"),
    (r"^\[extraction\]$", "[extraction", "cannot read"),
])
def test_a_missing_or_garbled_figure_fails(pattern, replacement, message):
    with pytest.raises(SizingError, match=message):
        sizing.size(edited(pattern, replacement))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        Measured(tmp_path / "measured.toml")


# ---------------------------------------------------------------- outputs

def test_parameters_and_layout_table(measured):
    result = sizing.size(measured)
    spice = sizing.spice_parameters(result)
    assert spice.startswith("* sizing.spice")
    assert re.search(r"^\.param l_rref\s+= 1\.98e-05$", spice, re.M)
    assert re.search(r"^\.param trim_base\s+= 4$", spice, re.M)
    table = sizing.layout_table(result)
    assert "line,starving nfet,nmos,3,0.895,2" in table
    assert "bias,trim reference,pmos,units,,7" in table


def test_the_printed_table_names_every_size(measured, capsys):
    assert sizing.main(["--measured", str(CASE)]) == 0
    printed = capsys.readouterr().out
    for name in ("stage_bias_ua", "r_segment_um", "base_units", "chain_ua", "decap_vbp_um"):
        assert name in printed
    assert re.search(r"^tt_27 .* 2\.106 .* 3$", printed, re.M)


def test_the_command_fails_on_a_garbled_file(tmp_path, capsys):
    broken = tmp_path / "measured.toml"
    broken.write_text("[stage\n")
    assert sizing.main(["--measured", str(broken)]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("current, consistent", [(9.901, True), (9.899, False), (10.101, False)])
def test_a_reference_just_past_one_percent_asks_for_a_new_run(current, consistent):
    measured = edited(r'^"tt_27"  = 9\.943$', f'"tt_27"  = {current}')
    if consistent:
        assert sizing.size(measured).value("r_segment_um") == pytest.approx(19.8)
    else:
        with pytest.raises(SizingError, match="more than 1%"):
            sizing.size(measured)
