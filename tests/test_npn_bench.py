# ============================================================================
# test_npn_bench.py : npn bench on stand-ins, and the summed wiring
# ============================================================================
import re
import sys

import pytest

from jiatap.primitives.npn_pair import BVCEO_MIN, PORTS

from .conftest import CASES, ROOT, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import npn_caps as caps  # noqa: E402

BENCH = ROOT / "benches" / "npn.sp"
DEVICE = 10.0         # fF, collector of the stand-in npn13G2 at Nx = 4
MEAN = 12.0           # fF, stand-in collectors with their wiring
MARGIN = 0.5          # V, kept under BVCEO by the bench's bias


# ---------------------------------------------------------------- stand-ins

def device():
    """npn13G2 as a collector-base capacitor that scales with Nx."""
    return "\n".join([".subckt npn13G2 c b e bn nx=1", f"Ccb c b {{{DEVICE / 4}f * nx}}", ".ends"])


def pair(cap_a, cap_b, ports="CA CB BA BB E VSS"):
    """npn_pair_4 whose collectors carry cap_a and cap_b fF in all."""
    return "\n".join([
        f".subckt npn_pair_4 {ports}",
        "XQA CA BA E VSS npn13G2 Nx=4",
        "XQB CB BB E VSS npn13G2 Nx=4",
        f"CwA CA E {cap_a - DEVICE:.9g}f",
        f"CwB CB VSS {cap_b - DEVICE:.9g}f",
        ".ends",
    ])


def run(tmp_path, *stand_ins, deck=None):
    return run_deck(tmp_path, BENCH, *stand_ins, deck=deck)


# ---------------------------------------------------------------- deck

def test_deck_takes_the_schematic_ports():
    deck = BENCH.read_text()
    dut = re.search(r"^Xdut\s+(.*)\s+npn_pair_4\s*$", deck, re.M)
    assert dut, "npn_pair_4 instance not found"
    assert dut.group(1).split() == [net.lower() for net in PORTS]
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert re.search(r"^\.option rshunt", deck, re.M)
    assert not re.search(r"^X\S*\s.*\bm\s*=", deck, re.M | re.I)


# ---------------------------------------------------------------- figures

def test_equal_collectors_give_no_imbalance(tmp_path):
    figures, result = run(tmp_path, device(), pair(MEAN, MEAN))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_imbalance_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["cap_a_ff"] == pytest.approx(MEAN, rel=1e-4)
    assert figures["cap_b_ff"] == pytest.approx(MEAN, rel=1e-4)
    assert figures["device_cap_ff"] == pytest.approx(DEVICE, rel=1e-4)
    assert figures["wiring_a_ff"] == pytest.approx(MEAN - DEVICE, rel=1e-3)


# 12.1206 and 11.8794 fF differ by 0.2412 fF on a mean of 12 fF, 2.01 %;
# 12.1194 and 11.8806 fF by 0.2388 fF, 1.99 %
@pytest.mark.parametrize("cap_a, cap_b, imbalance", [
    (12.1206, 11.8794, 2.01), (11.8794, 12.1206, 2.01),
    (12.1194, 11.8806, 1.99), (11.8806, 12.1194, 1.99),
])
def test_imbalance_with_either_collector_the_larger(tmp_path, cap_a, cap_b, imbalance):
    figures, result = run(tmp_path, device(), pair(cap_a, cap_b))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_imbalance_pct"] == pytest.approx(imbalance, abs=1e-3)
    assert figures["cap_a_ff"] == pytest.approx(cap_a, rel=1e-4)
    assert figures["cap_b_ff"] == pytest.approx(cap_b, rel=1e-4)


def test_swapped_collectors_swap_the_readings(tmp_path):
    # 2 fF apart on a mean of 12 fF is 16.67 %
    figures, result = run(tmp_path, device(), pair(13.0, 11.0, ports="CB CA BA BB E VSS"))
    assert figures["cap_a_ff"] == pytest.approx(11.0, rel=1e-4)
    assert figures["cap_b_ff"] == pytest.approx(13.0, rel=1e-4)
    assert figures["cap_imbalance_pct"] == pytest.approx(16.667, abs=1e-3)


def test_open_collector_reads_the_full_imbalance(tmp_path):
    # 12 fF against none: 12 fF apart on a mean of 6 fF is 200 %
    stand_in = "\n".join([".subckt npn_pair_4 CA CB BA BB E VSS", "XQA CA BA E VSS npn13G2 Nx=4",
                          f"CwA CA E {MEAN - DEVICE}f", ".ends"])
    figures, result = run(tmp_path, device(), stand_in)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_b_ff"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cap_imbalance_pct"] == pytest.approx(200.0, abs=1e-3)


def test_pair_without_capacitance_reads_a_void(tmp_path):
    stand_in = "\n".join([".subckt npn_pair_4 CA CB BA BB E VSS", "Rleak CA CB 1e9", ".ends"])
    figures, result = run(tmp_path, device(), stand_in)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_imbalance_pct"] == 100


def test_missing_pair_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, device())
    assert result.returncode != 0
    assert figures == {}


def test_garbled_pair_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, device(), (CASES / "npn_standin_garbled.sp").read_text())
    assert result.returncode != 0
    assert figures == {}


# ---------------------------------------------------------------- collector-emitter limit

def bias(deck):
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", deck, re.M))
    limit = re.search(r"^let vce_limit = (\S+)$", deck, re.M)
    return float(values["vcol"]), float(values["vbe"]), float(limit.group(1))


def test_bias_keeps_vce_under_the_documented_limit(tmp_path):
    collector, base, limit = bias(BENCH.read_text())
    assert limit == BVCEO_MIN
    assert collector <= BVCEO_MIN - MARGIN + 1e-9
    # the collector sits above the base, so the junction is not forward biased
    assert collector > base
    figures, result = run(tmp_path, device(), pair(MEAN, MEAN))
    assert figures["vce_max_v"] == pytest.approx(collector)
    assert figures["vce_max_v"] <= BVCEO_MIN - MARGIN + 1e-9


@pytest.mark.parametrize("collector, voided", [(BVCEO_MIN + 0.01, True), (BVCEO_MIN - 0.01, False)])
def test_bias_past_the_limit_voids_the_reading(tmp_path, collector, voided):
    deck = re.sub(r"^\.param vcol=\S+$", f".param vcol={collector}", BENCH.read_text(), flags=re.M)
    figures, result = run(tmp_path, device(), pair(MEAN, MEAN), deck=deck)
    assert figures["vce_max_v"] == pytest.approx(collector)
    assert figures["cap_imbalance_pct"] == (100 if voided else pytest.approx(0.0, abs=1e-4))


# the largest VCE of the two collectors and the lone device is held to the limit
@pytest.mark.parametrize("source", ["Vca", "Vcb", "Vcr"])
def test_any_collector_past_the_limit_voids_the_reading(tmp_path, source):
    raised = BVCEO_MIN + 0.01
    deck, count = re.subn(rf"^({source}\s+\w+\s+0\s+)\{{vcol\}}", rf"\g<1>{raised}", BENCH.read_text(),
                          flags=re.M)
    assert count == 1
    figures, result = run(tmp_path, device(), pair(MEAN, MEAN), deck=deck)
    assert figures["vce_max_v"] == pytest.approx(raised)
    assert figures["cap_imbalance_pct"] == 100


# ---------------------------------------------------------------- summed wiring

NETLIST = (CASES / "npn_caps_netlist.sp").read_text()


def test_wiring_is_summed_by_hand():
    totals = caps.summed(NETLIST)
    # CA: 1.0 fF to E, 0.25 fF from its piece CA__1, 0.005 fF to CB; the 7 fF
    # between CA and its own piece charges nothing
    assert totals["CA"] == pytest.approx(1.255)
    # CB: 2.0 fF from its piece CB__2 (on a continued line) and 0.005 fF to CA
    assert totals["CB"] == pytest.approx(2.005)


def test_other_subcircuits_are_not_read():
    totals = caps.summed(NETLIST.replace("npn_pair_2", "npn_pair_4x"))
    assert totals["CA"] == pytest.approx(1.255)


@pytest.mark.parametrize("text, value", [("2e-15", 2e-15), ("0.25f", 0.25e-15), ("3.2E-18", 3.2e-18),
                                         ("1p", 1e-12), ("1meg", 1e6), (".5f", 0.5e-15)])
def test_spice_numbers_are_read(text, value):
    assert caps.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["two_femto", "1..2f", "f", ""])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(caps.CapsError):
        caps.farads(text)


def test_garbled_line_is_refused():
    with pytest.raises(caps.CapsError, match="cannot be read"):
        caps.summed((CASES / "npn_caps_garbled.sp").read_text())
    with pytest.raises(caps.CapsError, match="cannot be read"):
        caps.summed(NETLIST.replace("Cw6 E VSS 1.1e-15", "Cw6 E VSS 1.1e-15 2"))


def test_missing_cell_port_and_capacitance_are_refused():
    with pytest.raises(caps.CapsError, match="no complete subcircuit"):
        caps.summed(NETLIST, cell="npn_pair_1")
    with pytest.raises(caps.CapsError, match="no complete subcircuit"):
        caps.summed(NETLIST.replace(".ends npn_pair_4", ""))
    with pytest.raises(caps.CapsError, match="no port CB"):
        caps.summed(NETLIST.replace(" CB BA BB E\n", " CX BA BB E\n"))
    with pytest.raises(caps.CapsError, match="touches CB"):
        caps.summed(NETLIST.replace("CB__2", "BB").replace("Cw3 CA CB", "Cw3 CA BA"))


def test_negative_capacitor_is_refused():
    with pytest.raises(caps.CapsError, match="negative"):
        caps.summed(NETLIST.replace("Cw0 CA E 1.0e-15", "Cw0 CA E -1.0e-15"))


def log(wiring_a, wiring_b, extra=""):
    return f"cap_imbalance_pct = 0\nwiring_a_ff = {wiring_a}\nwiring_b_ff = {wiring_b}\n{extra}"


# the window is 2 % of the summed value; a factor of two or swapped collectors leave it
@pytest.mark.parametrize("wiring_a, wiring_b, agreed", [
    (1.255, 2.005, True),
    (1.255 * 1.0199, 2.005 * 0.9801, True),
    (1.255 * 1.0201, 2.005, False),
    (1.255, 2.005 * 0.9799, False),
    (2 * 1.255, 2.005, False),
    (1.255, 2.005 / 2, False),
    (2.005, 1.255, False),
])
def test_comparison_catches_a_factor_of_two_and_a_swap(wiring_a, wiring_b, agreed):
    rows = caps.compare(caps.read_figures(log(wiring_a, wiring_b)), caps.summed(NETLIST))
    assert all(row[3] for row in rows) is agreed


@pytest.mark.parametrize("text, message", [
    (log(1.0, 2.0, "wiring_b_ff = 2.0\n"), "twice"),
    ("wiring_a_ff = 1.0\n", "no wiring_b_ff"),
    (log("nan", 2.0), "finite"),
    (log("1.0x", 2.0), "not a number"),
])
def test_garbled_logs_are_refused(text, message):
    with pytest.raises(caps.CapsError, match=message):
        caps.read_figures(text)


def test_command_agrees_and_fails(tmp_path, capsys):
    netlist = CASES / "npn_caps_netlist.sp"
    good, swapped = tmp_path / "good.log", tmp_path / "swapped.log"
    good.write_text(log(1.2551, 2.0049))
    swapped.write_text(log(2.0049, 1.2551))
    assert caps.main([str(netlist), str(good)]) == 0
    assert caps.main([str(netlist), str(swapped)]) == 1
    assert caps.main([str(netlist), str(tmp_path / "absent.log")]) == 1
    assert caps.main([str(CASES / "npn_caps_garbled.sp"), str(good)]) == 1
    out = capsys.readouterr().out
    assert "wiring agrees within 2%" in out
    assert out.count("error:") == 2
