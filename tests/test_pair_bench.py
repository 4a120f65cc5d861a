# ============================================================================
# test_pair_bench.py : pair bench on stand-ins, and the summed second reading
# ============================================================================
import re
import sys

import pytest

from jiatap.primitives.diffpair import params_from, port_names

from .conftest import CASES, ROOT, need, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import pair_caps as caps  # noqa: E402

BENCH = ROOT / "benches" / "pair.sp"
VDD = 1.2
SIDE = 20e3           # stand-in side: 10 uA from a 0.6 V drain to a 0.4 V source
NOMINAL = 10.0        # fF


# ---------------------------------------------------------------- stand-in pairs

def stand_in(cap_a, cap_b, ports="INP INN DA DB S VSS", extra=()):
    """A diffpair_8 whose drains are resistors to the source and capacitors to the bulk."""
    return "\n".join([
        f".subckt diffpair_8 {ports}",
        f"Ra DA S {SIDE:g}",
        f"Rb DB S {SIDE:g}",
        f"Ca DA VSS {cap_a:.9g}f",
        f"Cb DB VSS {cap_b:.9g}f",
        *extra,
        ".ends",
    ])


def run(tmp_path, pair):
    return run_deck(tmp_path, BENCH, f".param vdd={VDD}", pair)


# ---------------------------------------------------------------- deck

def test_deck_takes_the_schematic_ports():
    deck = BENCH.read_text()
    assert deck.startswith("* pair.sp : ")
    dut = re.search(r"^Xdut\s+(.*)\s+diffpair_8\s*$", deck, re.M)
    assert dut, "diffpair_8 instance not found"
    assert dut.group(1).split() == [net.lower() for net in port_names(params_from("diffpair_8"))]
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert re.search(r"^\.option rshunt", deck, re.M)


# ---------------------------------------------------------------- figures

def test_equal_drains_have_no_imbalance(tmp_path):
    figures, result = run(tmp_path, stand_in(NOMINAL, NOMINAL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_a_ff"] == pytest.approx(NOMINAL, rel=1e-6)
    assert figures["cap_b_ff"] == pytest.approx(NOMINAL, rel=1e-6)
    assert figures["cap_imbalance_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["source_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["current_a_ua"] == pytest.approx(10.0, abs=1e-6)
    assert figures["current_b_ua"] == pytest.approx(10.0, abs=1e-6)


# 10.1005 and 9.8995 fF differ by 0.201 fF on a mean of 10 fF, 2.01 %;
# 10.0995 and 9.9005 fF by 0.199 fF, 1.99 %
@pytest.mark.parametrize("high, low, imbalance", [(10.1005, 9.8995, 2.01), (10.0995, 9.9005, 1.99)])
@pytest.mark.parametrize("larger", ["A", "B"])
def test_imbalance_with_either_drain_the_larger(tmp_path, high, low, imbalance, larger):
    cap_a, cap_b = (high, low) if larger == "A" else (low, high)
    figures, result = run(tmp_path, stand_in(cap_a, cap_b))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_a_ff"] == pytest.approx(cap_a, rel=1e-6)
    assert figures["cap_b_ff"] == pytest.approx(cap_b, rel=1e-6)
    assert figures["cap_imbalance_pct"] == pytest.approx(imbalance, abs=1e-4)


def test_swapped_drain_ports_swap_the_readings(tmp_path):
    # 2 fF apart on a mean of 11 fF is 18.18 %
    figures, result = run(tmp_path, stand_in(10.0, 12.0, ports="INP INN DB DA S VSS"))
    assert (figures["cap_a_ff"], figures["cap_b_ff"]) == pytest.approx((12.0, 10.0), rel=1e-6)
    assert figures["cap_imbalance_pct"] == pytest.approx(18.1818, abs=1e-4)


# every other terminal is held, so coupling to it counts in full
@pytest.mark.parametrize("element, added_a, added_b", [
    ("Cx DA DB 2f", 2.0, 2.0),
    ("Cx DA S 3f", 3.0, 0.0),
    ("Cx DB INN 1.5f", 0.0, 1.5),
    ("Cx DA INP 1f", 1.0, 0.0),
])
def test_coupling_to_held_terminals_counts(tmp_path, element, added_a, added_b):
    figures, result = run(tmp_path, stand_in(NOMINAL, NOMINAL, extra=(element,)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_a_ff"] == pytest.approx(NOMINAL + added_a, rel=1e-6)
    assert figures["cap_b_ff"] == pytest.approx(NOMINAL + added_b, rel=1e-6)


@pytest.mark.parametrize("kept", ["Cb DB VSS", "Ca DA VSS"])
def test_open_drain_reads_the_full_imbalance(tmp_path, kept):
    lines = [".subckt diffpair_8 INP INN DA DB S VSS", f"{kept} 10f", f"R1 {kept.split()[1]} S {SIDE:g}",
             ".ends"]
    figures, result = run(tmp_path, "\n".join(lines))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_imbalance_pct"] == pytest.approx(200.0)


def test_pair_without_capacitance_reads_the_full_imbalance(tmp_path):
    figures, result = run(tmp_path, stand_in(0.0, 0.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_imbalance_pct"] == pytest.approx(200.0)


def test_missing_pair_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, "")
    assert result.returncode != 0
    assert figures == {}


# ngspice drops a capacitor line without a value and warns, so the drain reads open
def test_garbled_pair_reads_an_open_drain(tmp_path):
    figures, result = run(tmp_path, (CASES / "pair_standin_garbled.sp").read_text())
    assert "not a valid capacitor" in result.stdout + result.stderr
    assert figures["cap_a_ff"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cap_b_ff"] == pytest.approx(10.0, rel=1e-6)
    assert figures["cap_imbalance_pct"] == pytest.approx(200.0)


def test_pair_without_its_bulk_port_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, (CASES / "pair_standin_no_bulk.sp").read_text())
    assert result.returncode != 0
    assert figures == {}


# ---------------------------------------------------------------- summed reading

SMALL = (CASES / "pair_caps_small.spice").read_text()

# 0.38 um2 of bottom at 0.806 fF/um2 and 0.38 um of STI sidewall at 0.0217 fF/um,
# both at 0.6 V of reverse bias, and 2 um of finger at 0.509 fF/um
JUNCTION = 0.38 * 0.8057 + 0.38 * 0.02167
DEVICE = 2 * 0.50913


def swapped(text):
    return text.replace("DA", "@").replace("DB", "DA").replace("@", "DB")


def test_junction_at_the_bench_bias_by_hand():
    assert caps.BOTTOM.at(0.6) * 1e3 == pytest.approx(0.8057, rel=1e-4)
    assert caps.SIDEWALL.at(0.6) * 1e9 == pytest.approx(0.02167, rel=1e-3)
    assert caps.BOTTOM.at(0.0) == caps.BOTTOM.zero_bias


@pytest.mark.parametrize("order", ["DA larger", "DB larger"])
def test_small_netlist_sums_in_both_orders(order):
    text = SMALL if order == "DA larger" else swapped(SMALL)
    readings = caps.drains(caps.read_netlist(text))
    larger, smaller = ("DA", "DB") if order == "DA larger" else ("DB", "DA")
    # 2 fF to VSS and 0.5 fF to the other drain; the piece-to-net 1 fF is inside the net
    # and the 5 fF on DAX belongs to no drain
    assert readings[larger].wiring * 1e15 == pytest.approx(2.5)
    # 0.5 fF to the other drain, 1.2 fF to a source piece and 0.3 fF to VSS
    assert readings[smaller].wiring * 1e15 == pytest.approx(2.0)
    for net in ("DA", "DB"):
        assert readings[net].junction * 1e15 == pytest.approx(JUNCTION, rel=1e-3)
        assert readings[net].device * 1e15 == pytest.approx(DEVICE, rel=1e-4)
    assert readings[larger].total - readings[smaller].total == pytest.approx(0.5e-15)


def test_source_terminal_on_the_drain_counts_its_own_area():
    text = SMALL.replace("as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\nX2",
                         "as=0.76p ps=2.38u w=2u l=0.5u pre_layout=0\nX2")
    readings = caps.drains(caps.read_netlist(text))
    assert readings["DB"].junction - readings["DA"].junction == pytest.approx(0.38e-12 * caps.BOTTOM.at(0.6))


def test_missing_drain_net_fails():
    text = "\n".join(line for line in SMALL.splitlines()
                     if line.startswith((".subckt", "*")) or "DB" not in line)
    with pytest.raises(caps.SumError, match="net DB"):
        caps.drains(caps.read_netlist(text))


@pytest.mark.parametrize("text, message", [
    ((CASES / "pair_caps_garbled.spice").read_text(), "capacitor needs"),
    (SMALL.replace("Cw4 DB VSS 3e-16", "Cw4 DB VSS 3e-1x6"), "not a number"),
    (SMALL.replace("ad=0.38p pd=2.38u", "ad=0.38p", 1), "no pd"),
    (SMALL.replace("Rw0", "Lw0"), "unknown element"),
    (SMALL.replace(".ends diffpair_8", ""), "no .ends"),
    (SMALL.replace(".subckt diffpair_8", ".subckt diffpair_4"), "not diffpair_8"),
    ("", "no subcircuit"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(caps.SumError, match=message):
        caps.read_netlist(text)


@pytest.mark.parametrize("scale, agreed", [
    (1.0, True), (1 / 1.049, True), (1 / 0.951, True), (1 / 1.051, False), (1 / 0.949, False),
    (2.0, False), (0.5, False), (0.0, False), (-1.0, False),
])
def test_comparison_catches_a_factor_of_two(scale, agreed):
    readings = caps.drains(caps.read_netlist(SMALL))
    figures = {figure: readings[net].total * 1e15 * scale for net, figure in caps.DRAINS.items()}
    results = caps.compare(readings, figures)
    assert all(result[2] is agreed for result in results.values())


def test_comparison_catches_swapped_drains():
    readings = caps.drains(caps.read_netlist(SMALL))
    figures = {"cap_a_ff": readings["DB"].total * 1e15, "cap_b_ff": readings["DA"].total * 1e15}
    assert not any(result[2] for result in caps.compare(readings, figures).values())


# ---------------------------------------------------------------- bench logs

def test_recorded_log_is_read():
    figures = caps.read_figures((CASES / "pair_bench_tt27.txt").read_text())
    assert figures == {"cap_a_ff": pytest.approx(15.2514), "cap_b_ff": pytest.approx(15.2519)}


def test_missing_garbled_and_doubled_logs_fail(tmp_path, capsys):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    assert caps.main(["check", str(netlist), str(tmp_path / "absent.log")]) == 1
    assert caps.main(["check", str(tmp_path / "absent.spice"), str(CASES / "pair_bench_tt27.txt")]) == 1
    assert caps.main(["check", str(netlist), str(CASES / "pair_bench_garbled.txt")]) == 1
    text = (CASES / "pair_bench_tt27.txt").read_text()
    doubled = tmp_path / "doubled.log"
    doubled.write_text(text + "cap_a_ff = 7.6\n")
    assert caps.main(["check", str(netlist), str(doubled)]) == 1
    cut = tmp_path / "cut.log"
    cut.write_text(re.sub(r"^cap_b_ff = .*$", "", text, flags=re.M))
    assert caps.main(["check", str(netlist), str(cut)]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text(re.sub(r"^cap_b_ff = .*$", "cap_b_ff = ", text, flags=re.M))
    assert caps.main(["check", str(netlist), str(empty)]) == 1
    assert capsys.readouterr().out.count("error:") == 6


def test_small_netlist_against_a_matching_log(tmp_path, capsys):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    log = tmp_path / "bench.log"
    log.write_text("cap_a_ff = 3.83\ncap_b_ff = 3.33\n")
    assert caps.main(["check", str(netlist), str(log)]) == 0
    log.write_text("cap_a_ff = 3.33\ncap_b_ff = 3.83\n")
    assert caps.main(["check", str(netlist), str(log)]) == 1
    assert "disagree" in capsys.readouterr().out


def test_non_finite_figure_is_refused():
    with pytest.raises(caps.SumError, match="finite"):
        caps.read_figures("cap_a_ff = nan\ncap_b_ff = 15.2\n")


# ---------------------------------------------------------------- device part

def test_fit_without_ngspice_fails(monkeypatch):
    monkeypatch.setattr(caps.shutil, "which", lambda name: None)
    with pytest.raises(caps.SumError, match="ngspice"):
        caps.fit()


def test_recorded_device_part_matches_the_kit_model():
    need("ngspice")
    assert caps.fit() == pytest.approx(caps.DEVICE_PER_WIDTH, rel=1e-3)
