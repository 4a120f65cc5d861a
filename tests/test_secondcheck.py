# ============================================================================
# test_secondcheck.py : the make target over a sign-off folder
# ============================================================================
import os
import re
import subprocess
import sys

import pytest

from .conftest import CASES, ROOT, need

MIRROR_LOG = "spec/mirror/tt_27/run.log"
TRIM_LOGS = [f"spec/trim/{corner}/run.log" for corner in ("tt_27", "ss_m40", "ff_125")]
PAIR_NETLIST = "netlists/diffpair_8.spice"
PAIR_LOG = "spec/pair/tt_27/run.log"
NPN_NETLIST = "netlists/npn_pair_4.spice"
NPN_LOG = "spec/npn/tt_27/run.log"

AGREEMENTS = ("hand check agrees within 25%", "summed capacitances agree with the bench within 5%",
              "wiring agrees within 2%", "codes agree with their unit counts within 5%")


def signed(folder):
    """A sign-off folder whose four readings agree with the cases' netlists and logs."""
    files = {
        MIRROR_LOG:   (CASES / "mirror_bench_tt27.txt").read_text(),
        **{log: (CASES / "trim_bench_tt27.txt").read_text() for log in TRIM_LOGS},
        PAIR_NETLIST: (CASES / "pair_caps_small.spice").read_text(),
        PAIR_LOG:     "cap_a_ff = 3.83\ncap_b_ff = 3.33\n",
        NPN_NETLIST:  (CASES / "npn_caps_netlist.sp").read_text(),
        NPN_LOG:      "wiring_a_ff = 1.255\nwiring_b_ff = 2.005\n",
    }
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


# The sign-off itself is taken as made (-o), so only the second readings run.
# The outer make's job server is not handed down, so its flags are dropped.
def secondcheck(folder):
    need("make")
    dropped = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    env = {name: value for name, value in os.environ.items() if name not in dropped}
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-o", "signoff", "secondcheck",
                           f"SIGNED={folder}", f"PYTHON={sys.executable}"],
                          capture_output=True, text=True, timeout=120, env=env)


def test_four_agreeing_readings_pass(tmp_path):
    result = secondcheck(signed(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    for line in AGREEMENTS:
        assert line in result.stdout
    assert result.stdout.count(AGREEMENTS[3]) == 3


@pytest.mark.parametrize("name, others", [
    (MIRROR_LOG, AGREEMENTS[1:]),
    (PAIR_NETLIST, AGREEMENTS[0::2]),
    (PAIR_LOG, AGREEMENTS[0::2]),
    (NPN_NETLIST, AGREEMENTS[:2] + AGREEMENTS[3:]),
    (NPN_LOG, AGREEMENTS[:2] + AGREEMENTS[3:]),
    (TRIM_LOGS[0], AGREEMENTS),
    (TRIM_LOGS[2], AGREEMENTS),
])
def test_missing_input_fails_and_the_others_still_run(tmp_path, name, others):
    (signed(tmp_path) / name).unlink()
    result = secondcheck(tmp_path)
    assert result.returncode != 0
    assert re.search(rf"^error: no (file|bench log) at {re.escape(str(tmp_path / name))}$", result.stdout, re.M)
    for line in others:
        assert line in result.stdout


# a mirror log at half the ratio, swapped drains, swapped collectors and swapped trim bits
@pytest.mark.parametrize("name, change, said", [
    (MIRROR_LOG, lambda text: re.sub(r"^ratio = .*$", "ratio = 2.00008", text, flags=re.M),
     "hand check disagrees"),
    (PAIR_LOG, lambda text: "cap_a_ff = 3.33\ncap_b_ff = 3.83\n", "summed capacitances disagree"),
    (NPN_LOG, lambda text: "wiring_a_ff = 2.005\nwiring_b_ff = 1.255\n", "wiring differs"),
    (TRIM_LOGS[1], lambda text: (CASES / "trim_bench_swapped.txt").read_text(), "codes disagree"),
])
def test_one_disagreeing_reading_fails(tmp_path, name, change, said):
    path = signed(tmp_path) / name
    path.write_text(change(path.read_text()))
    result = secondcheck(tmp_path)
    assert result.returncode != 0
    assert said in result.stdout
    # six readings in all, the trim check one a corner
    assert sum(result.stdout.count(line) for line in AGREEMENTS) == 5


def test_empty_folder_fails_every_reading(tmp_path):
    result = secondcheck(tmp_path)
    assert result.returncode != 0
    assert result.stdout.count("error: no ") == 6
