# ============================================================================
# test_stage_study.py : stage study parsing and figures
# ============================================================================
import importlib.util
import os
import statistics
from types import SimpleNamespace

import pytest

from .conftest import ROOT


def load():
    spec = importlib.util.spec_from_file_location("stage_study", ROOT / "benches" / "stage_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()
StudyError = study.StudyError
WIDTH = 4e-6


def fake_ngspice(folder, output, status=0):
    """An ngspice stand-in on PATH that keeps its deck, prints given lines and exits."""
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    lines = "".join(f"echo '{line}'\n" for line in output)
    script.write_text(f"#!/bin/sh\n[ -f run.sp ] && cp run.sp seen.sp\n{lines}exit {status}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")


def line_values(stages, mean, drain=0.2):
    return SimpleNamespace(values=dict(zip(study.LINE_KEYS, list(stages) + [mean, drain])))


# ---------------------------------------------------------------- spice numbers

@pytest.mark.parametrize("text, value", [
    ("4.0u",      4.0e-6),
    ("0.895u",    0.895e-6),
    ("3.6n",      3.6e-9),
    ("2f",        2e-15),
    ("15p",       15e-12),
    ("-0.5m",     -0.5e-3),
    ("1.5meg",    1.5e6),
    ("1.5MEG",    1.5e6),
    ("2k",        2e3),
    ("3g",        3e9),
    ("1t",        1e12),
    ("2mil",      50.8e-6),
    (".5p",       0.5e-12),
    ("1e-6",      1e-6),
    ("1.0e+1",    10.0),
    ("2.5e3k",    2.5e6),
    ("5ns",       5e-9),
    ("3.0um",     3e-6),
    ("12",        12.0),
    (" 1.2V ",    1.2),
])
def test_spice_number_with_suffix(text, value):
    assert study.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "   ", "abc", "u", "e5", "1 u", "nan", "inf", "{wnb}",
                                  "1.2.3u", ".", "-.", "4.0u,"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(StudyError):
        study.spice_number(text)


# ---------------------------------------------------------------- result lines

def test_result_lines_are_read(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * stage\n"
                   "stage3_ps = 7.412000e+01\n"
                   "fall3               =  1.234e-10 targ=  1.234e-10 trig=  0.000e+00\n"
                   "drain4_v = -1.5e-02  \n"
                   "other_ps = 1.0\n")
    assert study.read_results(log, ("stage3_ps", "drain4_v")) == {"stage3_ps": 74.12, "drain4_v": -0.015}


@pytest.mark.parametrize("text, message", [
    ("stage_ps = 74.1\n",                                 "not printed"),
    ("stage_ps = 74.1\ndrain4_v = \n",                    "cannot read"),
    ("stage_ps = 74.1\ndrain4_v =\n",                     "cannot read"),
    ("stage_ps = 74.1\ndrain4_v = $&drain\n",             "cannot read"),
    ("stage_ps = 74.1\ndrain4_v = 0.2 V\n",               "cannot read"),
    ("stage_ps = 74.1\ndrain4_v = 200m\n",                "cannot read"),
    ("stage_ps = nan\ndrain4_v = 0.2\n",                  "not finite"),
    ("stage_ps = -inf\ndrain4_v = 0.2\n",                 "not finite"),
    ("stage_ps = 74.1\ndrain4_v = 0.2\nstage_ps = 74.1\n", "twice"),
    ("",                                                  "not printed"),
])
def test_bad_result_lines_fail(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.read_results(log, ("stage_ps", "drain4_v"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(StudyError):
        study.read_results(tmp_path / "ngspice.log", ("stage_ps",))


# ---------------------------------------------------------------- bias for 72 ps

def falling(index, low, high):
    """Sweep delays that pass 72 ps only between points index and index + 1."""
    before = [low + index - step for step in range(index)]
    after = [high - 0.5 * step for step in range(len(study.SWEEP) - index - 1)]
    return before + [low] + after


def test_sweep_holds_the_named_biases():
    assert study.SWEEP[0] == 0.5 and study.SWEEP[-1] == study.FLOOR_VBN
    for vbn in (study.BENCH_VBN, study.FLOOR_VBN, study.STARVED_VBN):
        assert vbn in study.SWEEP


def test_bias_is_interpolated_between_points():
    # 73 ps at 0.85 V and 68 ps at 0.90 V: 72 ps is a fifth of the way
    delays = falling(7, 73.0, 68.0)
    assert len(delays) == len(study.SWEEP) and delays[6] > 73.0 and delays[9] < 68.0
    assert study.target_bias(delays) == pytest.approx(0.86, abs=1e-9)


def test_bias_from_the_other_side_of_the_interval():
    # 76 ps at 0.85 V and 71 ps at 0.90 V: four fifths of the way
    delays = falling(7, 76.0, 71.0)
    assert study.target_bias(delays) == pytest.approx(0.89, abs=1e-9)


def test_first_crossing_from_the_starved_end_is_taken():
    # 80 to 70 ps: 72 ps is eight tenths of the way
    delays = [80.0, 70.0, 75.0, 65.0] + [60.0] * (len(study.SWEEP) - 4)
    assert study.target_bias(delays) == pytest.approx(0.54, abs=1e-9)


def test_rising_crossing_is_not_taken():
    delays = [60.0 + index for index in range(len(study.SWEEP))]
    assert study.target_bias(delays) is None


@pytest.mark.parametrize("count", [14, 16])
def test_sweep_of_the_wrong_length_fails(count):
    with pytest.raises(study.StudyError):
        study.target_bias([80.0] * count)


@pytest.mark.parametrize("first, last, expected", [
    (72.0,  60.0,  0.5),
    (72.01, 60.0,  0.5),
    (71.99, 60.0,  None),
    (90.0,  72.0,  1.2),
    (90.0,  71.99, 1.2),
    (90.0,  72.01, None),
])
def test_bias_at_and_just_past_each_end_of_the_sweep(first, last, expected):
    # every point between the ends lies on the same side as the end under test
    inner = 70.0 if first < 80.0 else 74.0
    delays = [first] + [inner] * (len(study.SWEEP) - 2) + [last]
    if expected is None:
        assert study.target_bias(delays) is None
    else:
        assert study.target_bias(delays) == pytest.approx(expected, abs=1e-3)


def test_delays_all_above_or_all_below_give_no_bias():
    assert study.target_bias([72.5] * len(study.SWEEP)) is None
    assert study.target_bias([71.5] * len(study.SWEEP)) is None


# ---------------------------------------------------------------- wide starver

def test_dnl_of_one_short_stage_by_hand():
    # 31 stages of 74 ps and one of 66 ps
    nominal = line_values([74.0] * 4, 74.0)
    fault = line_values([74.0, 66.0, 74.0, 74.0], 72.0)
    figures = study.fault_figures(nominal, fault)
    lsb = (31 * 74.0 + 66.0) / 32
    assert lsb == pytest.approx(73.75)
    assert figures["lsb_ps"] == pytest.approx(lsb, rel=1e-12)
    assert figures["dnl_faulty"] == pytest.approx(66.0 / 73.75 - 1, rel=1e-9)
    assert figures["dnl_faulty"] == pytest.approx(-0.105085, abs=1e-6)
    assert figures["dnl_nominal"] == pytest.approx(74.0 / 73.75 - 1, rel=1e-9)
    assert figures["dnl_previous"] == pytest.approx(figures["dnl_nominal"], rel=1e-12)


def test_dnl_keeps_the_neighbours_apart():
    # stages 3 to 6 all differ, stage 6 only moves the LSB
    nominal = line_values([70.0] * 4, 70.0)
    fault = line_values([71.0, 62.0, 69.0, 73.0], 68.75)
    figures = study.fault_figures(nominal, fault)
    lsb = (28 * 70.0 + 71.0 + 62.0 + 69.0 + 73.0) / 32
    assert figures["nominal_ps"] == 70.0
    assert (figures["previous_ps"], figures["faulty_ps"], figures["next_ps"]) == (71.0, 62.0, 69.0)
    assert figures["lsb_ps"] == pytest.approx(lsb, rel=1e-12)
    assert figures["dnl_previous"] == pytest.approx(71.0 / lsb - 1, rel=1e-9)
    assert figures["dnl_faulty"] == pytest.approx(62.0 / lsb - 1, rel=1e-9)
    assert figures["dnl_next"] == pytest.approx(69.0 / lsb - 1, rel=1e-9)
    assert figures["dnl_previous"] > 0 > figures["dnl_next"] > figures["dnl_faulty"]


# ---------------------------------------------------------------- report tables

def test_table_width_follows_the_longest_cell_in_either_place():
    text = study.table(["VBN (V)", "Corner"], [["0.50", "tt 27 C"], ["1.20", "ss -40 C long"]], "rl")
    lines = text.splitlines()
    assert lines[0] == "| VBN (V) | Corner        |"
    assert lines[1] == "| ------: | ------------- |"
    assert lines[2] == "|    0.50 | tt 27 C       |"
    assert lines[3] == "|    1.20 | ss -40 C long |"
    assert study.corner_name("ss_-40") == "ss -40 C"


# ---------------------------------------------------------------- stage models

def write_netlist(root, body, stale=False):
    netlist = root / "build" / "xschem" / "buffer_row_4.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(body)
    (root / "xschem").mkdir(exist_ok=True)
    for name in ("stage.sch", "stage.sym"):
        source = root / "xschem" / name
        source.write_text("v {xschem version=3.4.5}\n")
        age = netlist.stat().st_mtime + (100 if stale else -100)
        os.utime(source, (age, age))
    return netlist


STAGE = """.subckt stage IN OUT TAP VBN VDD VSS LP LN
XMP1 outn IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNS outn IN x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 OUT outn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB x VBN VSS VSS sg13_lv_nmos w=4.0u l=0.895u ng=2 m=1
.ends
"""


@pytest.fixture
def models(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "NETLIST", tmp_path / "build" / "xschem" / "buffer_row_4.spice")
    return tmp_path


def test_stage_models_take_the_starving_width(models):
    write_netlist(models, f"* buffer_row_4\n{STAGE}.end\n")
    target = models / "stage.spice"
    assert study.stage_models(target) == pytest.approx(4.0e-6)
    text = target.read_text()
    assert ".subckt stage IN OUT TAP VBN VDD VSS LP LN wnb=4.0u\n" in text
    assert "XMNB x VBN VSS VSS sg13_lv_nmos w={wnb} l=0.895u" in text
    assert ".subckt stage_probe IN OUT TAP VBN VDD VSS LP LN outn x\n" in text
    assert text.count("w=4.0u") == 1 and text.count("w=0.6u") == 6


@pytest.mark.parametrize("body, stale, message", [
    (None,                                                  False, "missing"),
    (STAGE,                                                 True,  "older than"),
    (STAGE.replace(".subckt stage ", ".subckt tap "),       False, "no '.subckt stage'"),
    (STAGE.replace("XMNB", "XMNC"),                         False, "no starving nfet"),
    (STAGE.replace("w=4.0u", "w=wide"),                     False, "SPICE number"),
    (STAGE.replace(" x ", " y ").replace("x VBN", "y VBN"), False, "node x"),
])
def test_bad_netlist_fails(models, body, stale, message):
    if body is not None:
        write_netlist(models, body, stale)
    with pytest.raises(StudyError, match=message):
        study.stage_models(models / "stage.spice")


# ---------------------------------------------------------------- runs

@pytest.fixture
def folders(tmp_path, monkeypatch):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set ngbehavior=hsa\n")
    monkeypatch.setattr(study, "STUDY", tmp_path / "study")
    monkeypatch.setattr(study, "SPICEINIT", spiceinit)
    return tmp_path


def test_header_sets_corner_bias_and_width(folders):
    run = study.Run("ss_-40", "fault_0.90", study.LINE_KEYS, 0.9, 3 * WIDTH)
    lines = run.header().splitlines()
    assert lines[1] == f".lib {study.MODELS} mos_ss"
    assert lines[2:5] == [".temp -40", ".param vbn=0.9000", ".param wfault=12u"]
    assert run.folder == folders / "study" / "ss_-40" / "fault_0.90"


def test_hand_deck_is_filled_in(folders):
    environment = fake_ngspice(folders, ["threshold_v = 6.1e-01"])
    run = study.Run("tt_27", "threshold", ("threshold_v",), 0.9, WIDTH, study.THRESHOLD_DECK, 0.0)
    assert run.execute(environment).values == {"threshold_v": pytest.approx(0.61)}
    deck = (run.folder / "seen.sp").read_text()
    assert "{vdd}" not in deck and "{half}" not in deck and "{level}" not in deck
    assert "dc Vn 1.2 0 -0.5m" in deck and "v(out)=0.6 " in deck
    assert (run.folder / ".spiceinit").exists() and (run.folder / "header.sp").exists()


@pytest.mark.parametrize("output, status, message", [
    (["threshold_v = 6.1e-01"], 1, "exited with 1"),
    (["threshold_v = nan"],     0, "not finite"),
    (["no result"],             0, "not printed"),
])
def test_failed_run_fails(folders, output, status, message):
    environment = fake_ngspice(folders, output, status)
    run = study.Run("tt_27", "threshold", ("threshold_v",), 0.9, WIDTH, study.THRESHOLD_DECK, 0.0)
    with pytest.raises(StudyError, match=message):
        study.simulate([run], environment)


def test_runs_sharing_a_folder_fail(folders):
    runs = [study.line_run("tt_27", "sweep_0.90", 0.9, WIDTH) for _ in range(2)]
    with pytest.raises(StudyError, match="share a folder"):
        study.simulate(runs, dict(os.environ))


def test_ngspice_version_is_read(tmp_path):
    environment = fake_ngspice(tmp_path, ["******", "** ngspice-45 : Circuit level simulation program"])
    assert study.provenance(environment)["ngspice"] == "45"
    environment = fake_ngspice(tmp_path, ["ngspice version unknown"])
    with pytest.raises(StudyError, match="version"):
        study.provenance(environment)


# ---------------------------------------------------------------- row cost

@pytest.fixture
def row(folders, monkeypatch):
    folder = folders / "row"
    folder.mkdir()
    monkeypatch.setattr(study, "ROW_RUN", folder)
    (folder / "run.sp").write_text("* row\n.include cells.spice\n.control\ntran 1p 3.6n 0 2p\n.endc\n.end\n")
    (folder / "cells.spice").write_text("* cells\n.subckt buffer_row_32 IN\n"
                                        "XM1 a b c d sg13_lv_nmos w=0.6u\n+ l=0.13u\n"
                                        "R1 a b 1.5\nr2 b c 2.0\nC1 a 0 1f\n.ends\n")
    return folder


def test_row_cost_reads_stop_time_and_counts(row):
    environment = fake_ngspice(row, ["stage_ps = 73.46"])
    cost = study.row_cost(environment)
    assert cost["stop_ns"] == pytest.approx(3.6)
    assert (cost["devices"], cost["resistors"], cost["capacitors"]) == (1, 2, 1)
    assert cost["stage_ps"] == [73.46] * study.COST_REPEATS
    assert cost["per_ns"] == pytest.approx(statistics.median(cost["seconds"]) / 3.6)


def test_row_cost_without_its_deck_fails(row):
    environment = fake_ngspice(row, ["stage_ps = 73.46"])
    (row / "cells.spice").unlink()
    with pytest.raises(StudyError, match="missing"):
        study.row_cost(environment)
    (row / "cells.spice").write_text("R1 a b 1\n")
    (row / "run.sp").write_text("* row\n.control\nop\n.endc\n.end\n")
    with pytest.raises(StudyError, match="no tran line"):
        study.row_cost(environment)


# ---------------------------------------------------------------- whole study

# Made-up floor F and starved part S in ps. Every line falls linearly from
# F + 7/3 S at 0.50 V through T = F + S at 0.90 V to F at 1.20 V.
FLOORS = {
    "tt_-40": (66.0, 4.5),
    "tt_27":  (70.0, 3.0),
    "tt_125": (74.0, 3.0),
    "ss_-40": (80.0, 4.0),
    "ss_27":  (85.0, 4.0),
    "ss_125": (90.0, 5.0),
    "ff_-40": (50.0, 6.0),
    "ff_27":  (55.0, 6.0),
    "ff_125": (60.0, 6.0),
}


def made_up_delay(corner, vbn):
    floor, starved = FLOORS[corner]
    return floor + starved * (study.FLOOR_VBN - vbn) / (study.FLOOR_VBN - study.BENCH_VBN)


def made_up_simulate(runs, environment):
    for run in runs:
        if run.keys == study.LINE_KEYS:
            delay = made_up_delay(run.corner, run.vbn)
            stages = [delay] * 4
            if run.width > WIDTH:
                stages = [delay + 0.25, delay - 8.0, delay - 0.5, delay]
            run.values = dict(zip(run.keys, stages + [sum(stages) / 4, 0.2]))
        elif run.keys == ("threshold_v",):
            run.values = {"threshold_v": 0.6}
        elif run.keys == ("drain_v", "current_ua"):
            run.values = {"drain_v": run.level, "current_ua": 100.0 * (run.vbn - 0.4) * run.level / 0.3}
        elif run.keys == ("outn_ff", "drain_ff"):
            run.values = {"outn_ff": 2.5, "drain_ff": 1.5}
        else:
            raise AssertionError(f"no made-up values for {run.keys}")
    return runs


def tables(report, heading):
    section = report.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    found, rows = [], []
    for line in section.splitlines() + [""]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            found.append({row[0]: row[1:] for row in rows[2:]})
            rows = []
    return found


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    root = tmp_path_factory.mktemp("study")
    with pytest.MonkeyPatch.context() as patch:
        for name in ("DECK", "MODELS", "SPICEINIT"):
            path = root / name.lower()
            path.write_text("* stand-in\n")
            patch.setattr(study, name, path)
        patch.setattr(study, "ROOT", root)
        patch.setattr(study, "STUDY", root / "build" / "study")
        patch.setattr(study, "REPORT", root / "runs" / "stage_study.md")
        patch.setattr(study, "TABLE", root / "runs" / "stage_study.csv")
        patch.setattr(study.shutil, "which", lambda tool: f"/usr/bin/{tool}")
        patch.setattr(study, "provenance", lambda environment: {"run": "stage-study-test", "ngspice": "45",
                                                                "source": "commit 0000000"})
        patch.setattr(study, "stage_models", lambda target: WIDTH)
        patch.setattr(study, "simulate", made_up_simulate)
        patch.setattr(study, "row_cost", lambda environment: {
            "stop_ns": 3.6, "seconds": [40.0, 43.0, 41.0], "stage_ps": [73.0] * 3, "per_ns": 41.0 / 3.6,
            "resistors": 2, "capacitors": 3, "devices": 4})
        study.main()
        return (root / "runs" / "stage_study.md").read_text()


def test_floor_starved_part_and_share(report):
    # (F, T, S, s in %) by hand from FLOORS, s = S / T
    expected = {
        "tt -40 C": ("66.0", "70.5", "4.5", "6.4"),
        "tt 27 C":  ("70.0", "73.0", "3.0", "4.1"),
        "tt 125 C": ("74.0", "77.0", "3.0", "3.9"),
        "ss -40 C": ("80.0", "84.0", "4.0", "4.8"),
        "ss 27 C":  ("85.0", "89.0", "4.0", "4.5"),
        "ss 125 C": ("90.0", "95.0", "5.0", "5.3"),
        "ff -40 C": ("50.0", "56.0", "6.0", "10.7"),
        "ff 27 C":  ("55.0", "61.0", "6.0", "9.8"),
        "ff 125 C": ("60.0", "66.0", "6.0", "9.1"),
    }
    share = tables(report, "3 Floor and starved share")[0]
    assert {corner: tuple(cells) for corner, cells in share.items()} == expected


def test_target_bias_and_unreached_corners(report):
    bench, target = tables(report, "4 Wide starving nfet")
    assert len(bench) == 9

    # 72 ps at 0.80 V, 1.00 V and 0.60 V
    assert {corner: cells[0] for corner, cells in target.items()} == {
        "tt -40 C": "0.800", "tt 27 C": "1.000", "ff 125 C": "0.600"}
    assert [float(value) for value in target["tt 27 C"][1:3]] == pytest.approx([72.0, 64.0], abs=0.006)
    assert ("gives 72 ps at tt 125 C, ss -40 C, ss 27 C, ss 125 C, where the floor is already above"
            in report)
    assert "gives 72 ps at ff -40 C, ff 27 C, where the line is faster" in report


def test_hand_calculation(report):
    inputs, points = tables(report, "5 Hand calculation at tt, 27 C")
    assert inputs["V_M (V)"] == ["0.6000"]
    assert inputs["Vds of MNB for I_s (V)"] == ["0.3000"]
    assert inputs["F (ps)"] == ["70.00"]

    # 2.5 fF * 0.6 V / 50 uA = 30 ps and / 15 uA = 100 ps, T from FLOORS
    expected = {
        "0.90": [50.0, 30.0,  100.0, 73.0, 100.0 / 73.0, 0.2, 100.0 / 3],
        "0.55": [15.0, 100.0, 170.0, 76.5, 170.0 / 76.5, 0.2, 10.0],
    }
    for vbn, values in expected.items():
        assert [float(cell) for cell in points[vbn]] == pytest.approx(values, abs=0.06)
        assert float(points[vbn][4]) == pytest.approx(values[4], abs=0.0006)
    assert "off by more than a factor of 2" in report
