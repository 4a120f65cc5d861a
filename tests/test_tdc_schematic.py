# ============================================================================
# test_tdc_schematic.py : ports, wiring and netlist of the TDC top
# ============================================================================
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import logic  # noqa: E402
import tdc  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "tdc.spice"
TOP_PINS = ["HIT", "CLK", "TRIM0", "TRIM1", "TRIM2", "PD", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5",
            "VALID", "STOP", "VDD", "VSS"]


@pytest.fixture(scope="module")
def instances():
    return tdc.wiring()


def symbols(tmp_path):
    """The top's symbols copied into a folder of their own, to be spoiled by a test."""
    for cell in ("bias", "residue", "buffer_row_32", "sampler", "encoder"):
        shutil.copy(logic.FOLDER / f"{cell}.sym", tmp_path / f"{cell}.sym")
    return tmp_path


def test_ports_in_order():
    assert [net for net, _ in tdc.PINS] == TOP_PINS
    assert [pin for pin, _ in tdc.symbol_pins("tdc")] == TOP_PINS


def test_committed_views_match_the_generator():
    assert (logic.FOLDER / "tdc.sch").read_text() == tdc.schematic()
    assert (logic.FOLDER / "tdc.sym").read_text() == logic.symbol(tdc.PINS, width=200)


def test_odd_samplers_give_q_and_even_ones_qn_as_the_thermometer_bit(instances):
    assert (instances["xs1"][1]["Q"], instances["xs1"][1]["QN"]) == ("T1", "TB1")
    assert (instances["xs2"][1]["Q"], instances["xs2"][1]["QN"]) == ("TB2", "T2")
    assert (instances["xs31"][1]["Q"], instances["xs32"][1]["QN"]) == ("T31", "T32")
    encoder = instances["xenc"][1]
    assert encoder["T2"] == "T2" and encoder["TB2"] == "TB2"


def test_every_thermometer_bit_has_exactly_one_sampler_output(instances):
    outputs = [nets[pin] for name, (cell, nets) in instances.items() if cell == "sampler" and name != "xs0"
               for pin in ("Q", "QN")]
    expected = [f"T{tap}" for tap in range(1, 33)] + [f"TB{tap}" for tap in range(1, 33)]
    assert sorted(outputs) == sorted(expected)


def test_four_samplers_on_each_clock_leaf_in_tap_order(instances):
    clocks = {tap: instances[f"xs{tap}"][1]["CKN"] for tap in range(1, 33)}
    assert [clocks[tap] for tap in (1, 4, 5, 28, 29, 32)] == ["SCK0", "SCK0", "SCK1", "SCK6", "SCK7", "SCK7"]
    for leaf in range(8):
        assert list(clocks.values()).count(f"SCK{leaf}") == 4


def test_taps_reach_their_samplers_and_the_replica_tap_is_loaded(instances):
    assert all(instances[f"xs{tap}"][1]["D"] == f"TAP{tap}" for tap in range(33))
    assert instances["xs0"][1]["CKN"] == "VDD"
    assert instances["xrow"][1]["IN"] == instances["xres"][1]["IN"] == "IN"


def test_bias_is_powered_down_by_the_residue_generator(instances):
    assert instances["xbias"][1]["PD"] == instances["xres"][1]["PDBIAS"] == "PDBIAS"
    assert instances["xres"][1]["PD"] == "PD"
    assert [instances["xbias"][1][f"TRIM{bit}"] for bit in range(3)] == ["TRIM0", "TRIM1", "TRIM2"]


def test_encoder_pins_out_of_order_fail(tmp_path):
    folder = symbols(tmp_path)
    text = (folder / "encoder.sym").read_text()
    first = re.search(r"^B 5 .*name=T1 .*$", text, re.M).group(0)
    second = re.search(r"^B 5 .*name=T2 .*$", text, re.M).group(0)
    (folder / "encoder.sym").write_text(text.replace(first, "@").replace(second, first).replace("@", second))
    with pytest.raises(tdc.WiringError, match="not T1 T2"):
        tdc.check(tdc.wiring(), folder)


def test_a_pin_without_a_net_fails(tmp_path):
    folder = symbols(tmp_path)
    text = (folder / "residue.sym").read_text()
    (folder / "residue.sym").write_text(text.replace("{name=STOP dir=out}", "{name=STOPN dir=out}"))
    with pytest.raises(tdc.WiringError, match=r"xres of residue: pins without a net \['STOPN'\]"):
        tdc.check(tdc.wiring(), folder)


def test_a_missing_or_empty_symbol_fails(tmp_path):
    folder = symbols(tmp_path)
    (folder / "encoder.sym").unlink()
    with pytest.raises(tdc.WiringError, match="encoder.sym is missing"):
        tdc.check(tdc.wiring(), folder)
    (folder / "encoder.sym").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    with pytest.raises(tdc.WiringError, match="no pins"):
        tdc.symbol_pins("encoder", folder)


def test_two_pins_on_one_point_fail(monkeypatch):
    monkeypatch.setitem(tdc.PLACES, "xenc", tdc.place("xs4"))
    with pytest.raises(tdc.WiringError, match="lies on pin"):
        tdc.schematic()


def test_netlist_connects_every_pin_as_wired(instances):
    """xschem joins pins by the labels' points, so the netlist proves that each label touches its pin."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlists' first")
    text = NETLIST.read_text().replace("\n+", "")
    top = text.split("**.ends", 1)[0]
    lines = {line.split()[0]: line.split()[1:] for line in top.splitlines() if line.startswith("x")}
    assert sorted(lines) == sorted(instances)
    for name, (cell, nets) in instances.items():
        pins = [pin for pin, _ in tdc.symbol_pins(cell)]
        assert lines[name] == [nets[pin] for pin in pins] + [cell], name
    assert re.search(r"^\*\*\.subckt tdc " + " ".join(TOP_PINS) + "$", text, re.M)
