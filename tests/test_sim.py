# ============================================================================
# test_sim.py : corner header, figure reader and ngspice run step
# ============================================================================
import os
import pytest

from jiatap import sim
from jiatap.sim import SimError

from .conftest import CASES, need

MODELS = sim.MODELS


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs a shell script in the run folder."""
    tools = folder / "bin"
    tools.mkdir(exist_ok=True)
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return dict(sim.environment(), PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")


def divider(folder, deck="sim_divider.sp", rtop=1e3, corner="tt_27"):
    return sim.Job(folder, CASES / deck, ("mid_v",), corner, {"rtop": rtop})


# ---------------------------------------------------------------- corners

def test_nine_corners_with_their_passives():
    names = [entry.name for entry in sim.CORNERS]
    assert names == ["tt_-40", "tt_27", "tt_125", "ss_-40", "ss_27", "ss_125", "ff_-40", "ff_27", "ff_125"]
    assert sim.corner("ss_125") == sim.Corner("ss_125", "ss", 125, "wcs", "wcs")
    assert sim.corner("ff_-40") == sim.Corner("ff_-40", "ff", -40, "bcs", "bcs")
    assert sim.corner("tt_27") == sim.Corner("tt_27", "tt", 27, "typ", "typ")


@pytest.mark.parametrize("name", ["nokit_27", "tt_28", "tt", "", "TT_27"])
def test_unknown_corner_fails(name):
    with pytest.raises(SimError, match="no corner"):
        sim.corner(name)


# ---------------------------------------------------------------- header

def test_header_at_ss_with_worst_case_passives():
    text = sim.header("ss_-40", {"ibias": 8.2e-6, "nswitch": 2, "wp": 7.75e-7}, includes=["cells.spice"], seed=1)
    assert text == (
        "* ss_-40: mos_ss, res_wcs, cap_wcs, -40 C\n"
        f".lib {MODELS}/cornerMOSlv.lib mos_ss\n"
        f".lib {MODELS}/cornerRES.lib res_wcs\n"
        f".lib {MODELS}/cornerCAP.lib cap_wcs\n"
        ".temp -40\n"
        ".param ibias   = 8.2e-06\n"
        ".param nswitch = 2\n"
        ".param wp      = 7.75e-07\n"
        ".option seed=1\n"
        ".include cells.spice\n")


def test_header_with_another_section_and_no_parameters():
    text = sim.header(sim.corner("ff_125"), section="mos_ff_mismatch")
    assert text.splitlines() == [
        "* ff_125: mos_ff_mismatch, res_bcs, cap_bcs, 125 C",
        f".lib {MODELS}/cornerMOSlv.lib mos_ff_mismatch",
        f".lib {MODELS}/cornerRES.lib res_bcs",
        f".lib {MODELS}/cornerCAP.lib cap_bcs",
        ".temp 125"]


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_every_section_written_is_in_the_kit(process):
    entry = sim.corner(f"{process}_27")
    for kind, section in (("mos", f"mos_{process}"), ("mos", f"mos_{process}_mismatch"),
                          ("res", f"res_{entry.res}"), ("cap", f"cap_{entry.cap}")):
        assert section in sim.sections(MODELS / sim.LIBRARIES[kind])


def test_section_missing_from_the_kit_fails():
    with pytest.raises(SimError, match="no section mos_nokit"):
        sim.header("tt_27", section="mos_nokit")


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "MODELS", tmp_path)
    with pytest.raises(SimError, match="cornerMOSlv.lib is missing"):
        sim.header("tt_27")


@pytest.mark.parametrize("params, message", [
    ({"ibias": float("nan")}, "not finite"),
    ({"ibias": float("inf")}, "not finite"),
    ({"ibias": None},         "neither"),
    ({"ibias": True},         "neither"),
    ({"ibias": ""},           "empty"),
    ({"2wp": 1e-6},           "not a parameter name"),
    ({"w p": 1e-6},           "not a parameter name"),
])
def test_bad_parameter_fails(params, message):
    with pytest.raises(SimError, match=message):
        sim.header("tt_27", params)


def test_bad_seed_fails():
    with pytest.raises(SimError, match="seed"):
        sim.header("tt_27", seed=1.5)


# ---------------------------------------------------------------- figures

def test_figures_are_read():
    figures = sim.read_figures(CASES / "sim_good_log.txt", ("mid_v", "lead_l5", "vbn_v"))
    assert figures == {"mid_v": 0.9, "lead_l5": 7.412e-10, "vbn_v": -0.015}


@pytest.mark.parametrize("case, message", [
    ("sim_garbled_log.txt",      "cannot read 'lead_l5 = 7.41200e-1O'"),
    ("sim_failed_meas_log.txt",  "cannot read 'lead_l5 ='"),
    ("sim_suffix_log.txt",       "cannot read 'mid_v = 900m'"),
    ("sim_missing_key_log.txt",  "lead_l5 not printed"),
    ("sim_repeated_log.txt",     "lead_l5 printed twice"),
    ("sim_not_finite_log.txt",   "'lead_l5 = nan' .* is not finite"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(SimError, match=message):
        sim.read_figures(CASES / case, ("mid_v", "lead_l5", "vbn_v"))


@pytest.mark.parametrize("text", ["1e999", "-inf", "Infinity", "1_000", "0x10", "1.2.3", "$&lead"])
def test_unusual_value_fails(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(f"lead_l5 = {text}\n")
    with pytest.raises(SimError):
        sim.read_figures(log, ("lead_l5",))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        sim.read_figures(tmp_path / "ngspice.log", ("mid_v",))


@pytest.mark.parametrize("text, value", [("4.0u", 4.0e-6), ("1.5MEG", 1.5e6), ("2mil", 50.8e-6),
                                         ("5ns", 5e-9), (".5p", 0.5e-12), ("12", 12.0)])
def test_spice_number(text, value):
    assert sim.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "nan", "1 u", "{wnb}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(SimError):
        sim.spice_number(text)


# ---------------------------------------------------------------- jobs

def test_job_folder_holds_header_init_deck_and_files(tmp_path):
    bias = tmp_path / "bias_source.sp"
    bias.write_text("Ibias vdd vbn 1u\n")
    environment = fake_ngspice(tmp_path, "cp run.sp seen.sp\necho 'mid_v = 0.9'\n")
    folder = tmp_path / "study" / "ss_125" / "point"
    folder.mkdir(parents=True)
    (folder / "stale.raw").write_text("left by an older run\n")
    job = sim.Job(folder, CASES / "sim_divider.sp", ("mid_v",), "ss_125", {"rtop": 1e3},
                  files={"bias.sp": bias})
    sim.run([job], environment)
    assert job.values == {"mid_v": 0.9}
    assert job.seconds >= 0.0
    assert not (folder / "stale.raw").exists()
    assert (folder / "seen.sp").read_text() == (CASES / "sim_divider.sp").read_text()
    assert (folder / "bias.sp").read_text() == bias.read_text()
    assert (folder / "header.sp").read_text() == sim.header("ss_125", {"rtop": 1e3})
    init = (folder / ".spiceinit").read_text()
    assert init.startswith(sim.SPICEINIT.read_text())
    assert init.endswith("\nset num_threads=1\n")


def test_two_jobs_in_one_folder_fail(tmp_path):
    jobs = [divider(tmp_path / "one"), divider(tmp_path / "two"), divider(tmp_path / "one" / ".." / "one")]
    with pytest.raises(SimError, match="share the folder"):
        sim.run(jobs)
    assert not (tmp_path / "one").exists()


def test_job_inside_another_jobs_folder_fails(tmp_path):
    with pytest.raises(SimError, match="lies inside"):
        sim.run([divider(tmp_path / "tt_27" / "stack" / "floor"), divider(tmp_path / "tt_27" / "stack")])


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, None])
def test_bad_worker_count_fails(tmp_path, workers):
    with pytest.raises(SimError, match="count"):
        sim.run([divider(tmp_path / "one")], workers=workers)


def test_file_that_would_replace_the_deck_fails(tmp_path):
    job = sim.Job(tmp_path / "one", CASES / "sim_divider.sp", ("mid_v",), "tt_27", {"rtop": 1e3},
                  files={"run.sp": CASES / "sim_divider.sp"})
    with pytest.raises(SimError, match="cannot be copied"):
        sim.run([job])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimError, match="nokit.sp is missing"):
        sim.run([divider(tmp_path / "one", deck="nokit.sp")])


def test_non_zero_exit_fails(tmp_path):
    environment = fake_ngspice(tmp_path, "echo 'mid_v = 0.9'\nexit 1\n")
    with pytest.raises(SimError, match="exited with 1"):
        sim.run([divider(tmp_path / "one")], environment)


def test_ngspice_off_the_path_fails(tmp_path):
    environment = dict(sim.environment(), PATH=str(tmp_path))
    with pytest.raises(SimError, match="not on the PATH"):
        sim.run([divider(tmp_path / "one")], environment)


def test_at_most_the_given_number_run_at_once(tmp_path):
    # every stand-in holds a marker while it runs and counts the others
    script = ("touch ../running.$$\nsleep 0.2\nls ../ | grep -c '^running' > count\n"
              "rm ../running.$$\necho 'mid_v = 0.9'\n")
    environment = fake_ngspice(tmp_path, script)
    jobs = [divider(tmp_path / "jobs" / f"job{index}") for index in range(7)]
    sim.run(jobs, environment, workers=2)
    counts = [int((job.folder / "count").read_text()) for job in jobs]
    assert max(counts) <= 2


def test_first_failure_stops_the_rest(tmp_path):
    script = ("case $(basename $PWD) in\n"
              "  bad) echo 'mid_v = oops'; exit 0 ;;\n"
              "  slow) trap 'kill $child; exit 143' TERM; sleep 30 & child=$!; wait $child; touch finished ;;\n"
              "esac\necho 'mid_v = 0.9'\n")
    environment = fake_ngspice(tmp_path, script)
    jobs = [divider(tmp_path / "slow"), divider(tmp_path / "bad")] + \
           [divider(tmp_path / f"later{index}") for index in range(4)]
    with pytest.raises(SimError, match="cannot read 'mid_v = oops'"):
        sim.run(jobs, environment, workers=2)
    assert (tmp_path / "slow" / "ngspice.log").exists()
    assert not (tmp_path / "slow" / "finished").exists()
    assert not any((tmp_path / f"later{index}").exists() for index in range(4))


# ---------------------------------------------------------------- ngspice

def test_divider_runs_in_ngspice(tmp_path):
    need("ngspice")
    jobs = [divider(tmp_path / name, rtop=rtop, corner=name) for name, rtop in (("tt_27", 1e3), ("ss_125", 3e3))]
    sim.run(jobs)
    assert jobs[0].values["mid_v"] == pytest.approx(0.9, rel=1e-6)
    assert jobs[1].values["mid_v"] == pytest.approx(0.6, rel=1e-6)
    assert "TEMP = 125" in jobs[1].log.read_text()


def test_deck_that_errors_fails(tmp_path):
    need("ngspice")
    with pytest.raises(SimError, match="exited with 1"):
        sim.run([divider(tmp_path / "one", deck="sim_unknown_cell.sp")])
    assert "unknown subckt" in (tmp_path / "one" / "ngspice.log").read_text()
