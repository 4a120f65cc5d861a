# ============================================================================
# test_trim_bench.py : trim bench on stand-in mirrors
# ============================================================================
import re

import pytest

from jiatap.primitives.mirror import params_from, port_names

from .conftest import CASES, ROOT, run_deck

BENCH = ROOT / "benches" / "trim.sp"
VDD = 1.2
DIODE = 50e3          # stand-in diode: 10.18 uA at 0.509 V
PORTS = "IN BASE OUT1 OUT2 OUT4 VDD"


# ---------------------------------------------------------------- stand-in mirrors

def stand_in(base=4.0, out1=1.0, out2=2.0, out4=4.0, ports=PORTS):
    """A mirror_trim whose outputs source their weight in sevenths of the diode's current."""
    lines = [f".subckt mirror_trim {ports}", f"Rin VDD IN {DIODE:g}"]
    for port, weight in (("BASE", base), ("OUT1", out1), ("OUT2", out2), ("OUT4", out4)):
        if weight:
            lines.append(f"G{port} VDD {port} VDD IN {weight / 7 / DIODE:.12e}")
    return "\n".join(lines + [".ends"])


def run(tmp_path, mirror):
    return run_deck(tmp_path, BENCH, f".param vdd={VDD}", mirror)


def expected(code, base=4.0, out1=1.0, out2=2.0, out4=4.0):
    weights = base + out1 * (code & 1) + out2 * (code >> 1 & 1) + out4 * (code >> 2 & 1)
    return 10.18 * weights / 7


# ---------------------------------------------------------------- deck

def test_deck_takes_the_schematic_ports_on_every_copy():
    deck = BENCH.read_text()
    params = params_from("mirror_trim")
    copies = re.findall(r"^X(\d)\s+(.*)\s+mirror_trim\s*$", deck, re.M)
    assert [int(code) for code, _ in copies] == list(range(8))
    assert len(port_names(params)) + 1 == len(PORTS.split())
    for code, nets in copies:
        code = int(code)
        nets = nets.split()
        assert nets[0] == f"in{code}" and nets[-1] == "vdd"
        # BASE always on, bit b on its own port
        assert nets[1] == f"code{code}"
        for bit, net in enumerate(nets[2:5]):
            assert net == (f"code{code}" if code >> bit & 1 else "vdd")
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert re.search(r"^\.param iref=10\.18u$", deck, re.M)
    assert re.search(r"^\.param vsum=0\.55$", deck, re.M)


# ---------------------------------------------------------------- figures

def test_exact_mirror_has_no_error(tmp_path):
    figures, result = run(tmp_path, stand_in())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["in_ua"] == pytest.approx(10.18, abs=1e-4)
    assert figures["in_v"] == pytest.approx(VDD - 10.18e-6 * DIODE, abs=1e-6)
    for code in range(8):
        assert figures[f"code{code}_ua"] == pytest.approx(expected(code), rel=1e-5)
    assert figures["code_error_pct"] == pytest.approx(0.0, abs=1e-3)


# the base group 4.01 % and 3.99 % off, high and low, so code 0 is worst
@pytest.mark.parametrize("base, error", [(4.1604, 4.01), (3.8396, 4.01), (4.1596, 3.99), (3.8404, 3.99)])
def test_code_error_is_printed_as_a_magnitude(tmp_path, base, error):
    figures, result = run(tmp_path, stand_in(base=base))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code_error_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["worst_code"] == 0


# unequal errors on two groups, the larger one on an early code and then on a late one
@pytest.mark.parametrize("out1, out4, error, worst", [
    (1.15, 4.04, 3.0, 1),     # code 1 off 0.15 / 5, code 4 off 0.04 / 8
    (1.02, 4.48, 6.0, 4),     # code 1 off 0.02 / 5, code 4 off 0.48 / 8
])
def test_worst_code_is_found_in_either_order(tmp_path, out1, out4, error, worst):
    figures, result = run(tmp_path, stand_in(out1=out1, out4=out4))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code_error_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["worst_code"] == worst


def test_swapped_bits_read_twenty_percent(tmp_path):
    # OUT1 sources two units and OUT2 one: code 1 draws 6 units against 5
    figures, result = run(tmp_path, stand_in(out1=2.0, out2=1.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code_error_pct"] == pytest.approx(20.0, abs=1e-3)
    assert figures["worst_code"] == 1


def test_open_group_of_four_reads_half_at_code_4(tmp_path):
    figures, result = run(tmp_path, stand_in(out4=0.0))
    assert result.returncode == 0, result.stdout + result.stderr
    for code in range(4):
        assert figures[f"code{code}_ua"] == pytest.approx(expected(code), rel=1e-5)
    assert figures["code_error_pct"] == pytest.approx(4 / 8 * 100, abs=1e-3)
    assert figures["worst_code"] == 4


def test_open_base_group_reads_a_full_error(tmp_path):
    figures, result = run(tmp_path, stand_in(base=0.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code0_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["code_error_pct"] == pytest.approx(100.0, abs=1e-3)
    assert figures["worst_code"] == 0


def test_missing_mirror_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, "")
    assert result.returncode != 0
    assert figures == {}


def test_garbled_mirror_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, (CASES / "trim_standin_garbled.sp").read_text())
    assert result.returncode != 0
    assert figures == {}
