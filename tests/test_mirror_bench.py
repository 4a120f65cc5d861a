# ============================================================================
# test_mirror_bench.py : mirror bench on stand-ins, and its hand check
# ============================================================================
import re
import sys

import pytest

from jiatap.primitives.mirror import params_from, port_names

from .conftest import CASES, ROOT, need, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import mirror_hand as hand  # noqa: E402

BENCH = ROOT / "benches" / "mirror.sp"
VDD = 1.2
DIODE = 50e3          # stand-in diode: 10 uA at 0.5 V


# ---------------------------------------------------------------- stand-in mirrors

def stand_in(ratio, ports="IN OUT VSS"):
    """A mirror_1x4 whose output sinks ratio times the diode's current."""
    return "\n".join([
        f".subckt mirror_1x4 {ports}",
        f"Rin IN VSS {DIODE:g}",
        f"Gout OUT VSS IN VSS {ratio / DIODE:.12e}",
        ".ends",
    ])


def run(tmp_path, mirror):
    return run_deck(tmp_path, BENCH, f".param vdd={VDD}", mirror)


# ---------------------------------------------------------------- deck

def test_deck_takes_the_schematic_ports_and_nominal_ratio():
    deck = BENCH.read_text()
    dut = re.search(r"^Xdut\s+(.*)\s+mirror_1x4\s*$", deck, re.M)
    assert dut, "mirror_1x4 instance not found"
    params = params_from("mirror_1x4")
    assert dut.group(1).split() == [net.lower() for net in port_names(params) + [params.rail]]
    nominal = re.search(r"^let nominal = (\S+)$", deck, re.M)
    assert float(nominal.group(1)) == params.outputs[0] / params.reference
    assert re.search(r"^set num_threads=1$", deck, re.M)
    assert re.search(r"^\.option rshunt", deck, re.M)


# ---------------------------------------------------------------- figures

def test_exact_mirror_has_no_error(tmp_path):
    figures, result = run(tmp_path, stand_in(4.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio"] == pytest.approx(4.0, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["current_in_ua"] == pytest.approx(10.0, abs=1e-4)
    assert figures["current_out_ua"] == pytest.approx(40.0, abs=1e-3)
    assert figures["source_v"] == 0


def test_output_drain_is_held_at_the_input_drain(tmp_path):
    # a resistive output gives exactly four times the input only at equal drains
    mirror = "\n".join([".subckt mirror_1x4 IN OUT VSS", f"Rin IN VSS {DIODE:g}",
                        f"Rout OUT VSS {DIODE / 4:g}", ".ends"])
    figures, result = run(tmp_path, mirror)
    assert figures["drain_out_v"] == pytest.approx(figures["drain_in_v"], abs=1e-9)
    assert figures["drain_in_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-3)


# ratios 1.01 % and 0.99 % off 4, high and low; the bench prints the magnitude
@pytest.mark.parametrize("ratio, error", [(4.0404, 1.01), (3.9596, 1.01), (4.0396, 0.99), (3.9604, 0.99)])
def test_ratio_error_is_printed_as_a_magnitude(tmp_path, ratio, error):
    figures, result = run(tmp_path, stand_in(ratio))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio"] == pytest.approx(ratio, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-3)


def test_half_ratio_reads_fifty_percent(tmp_path):
    figures, result = run(tmp_path, stand_in(2.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(50.0, abs=1e-3)


def test_swapped_input_and_output_read_a_quarter(tmp_path):
    # the stand-in's diode now sits on OUT: 0.25 against 4 is 93.75 % off
    figures, result = run(tmp_path, stand_in(4.0, ports="OUT IN VSS"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio"] == pytest.approx(0.25, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(93.75, abs=1e-3)


def test_open_output_reads_a_full_error(tmp_path):
    mirror = "\n".join([".subckt mirror_1x4 IN OUT VSS", f"Rin IN VSS {DIODE:g}", ".ends"])
    figures, result = run(tmp_path, mirror)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio"] == pytest.approx(0.0, abs=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(100.0, abs=1e-3)


def test_open_input_reads_a_huge_ratio(tmp_path):
    # 10 uA into the rshunt of feed and in, 1e12 ohm each in parallel, lifts both
    # drains to 5e6 V and leaves 5 uA in Vin. 5e6 V over 12.5 kohm is 400 A, so
    # the ratio is 8e7 and the error (8e7 / 4 - 1) x 100 % is 2e9 %.
    mirror = "\n".join([".subckt mirror_1x4 IN OUT VSS", f"Rout OUT VSS {DIODE / 4:g}", ".ends"])
    figures, result = run(tmp_path, mirror)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["current_in_ua"] == pytest.approx(5.0, rel=1e-4)
    assert figures["ratio"] == pytest.approx(8e7, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(2e9, rel=1e-4)


def test_missing_mirror_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, "")
    assert result.returncode != 0
    assert figures == {}


def test_garbled_mirror_prints_no_figure(tmp_path):
    figures, result = run(tmp_path, (CASES / "mirror_standin_garbled.sp").read_text())
    assert result.returncode != 0
    assert figures == {}


# ---------------------------------------------------------------- hand calculation

UNIT = hand.NMOS_UNIT


def test_hand_ratio_at_equal_drains_is_the_unit_count_ratio():
    assert hand.counts("mirror_1x4") == (2, 8)
    assert hand.ratio(UNIT, 2, 8, 0.40, 0.40, 0.0) == pytest.approx(4.0, abs=1e-12)


# A round unit: Vt = 0.2 V, 1e-4 A/V2 and lambda = 0.5 /V. The gate-source
# voltage cancels, so 4 x (1 + 0.5 x 0.45) / (1 + 0.5 x 0.40) = 4 x 1.225 / 1.2
# = 4.083333 with the output drain higher, and 4 x 1.2 / 1.225 = 3.918367 lower.
ROUND = hand.Unit(threshold=0.2, gain=1e-4, modulation=0.5)


@pytest.mark.parametrize("drain_in, drain_out, expected", [(0.40, 0.45, 4.083333), (0.45, 0.40, 3.918367)])
def test_higher_output_drain_raises_the_ratio(drain_in, drain_out, expected):
    assert hand.ratio(ROUND, 2, 8, drain_in, drain_out, 0.0) == pytest.approx(expected, rel=1e-6)


def test_unit_current_by_hand():
    # 2 units x 1e-4 A/V2 x (0.4 - 0.2) V squared x (1 + 0.5 x 0.4) = 9.6 uA
    assert hand.current(ROUND, 2, 0.4, 0.4) == pytest.approx(9.6e-6, rel=1e-9)


def test_voltages_are_taken_from_the_source():
    lifted = hand.ratio(UNIT, 2, 8, 0.45, 0.50, 0.05)
    assert lifted == pytest.approx(hand.ratio(UNIT, 2, 8, 0.40, 0.45, 0.0), rel=1e-12)
    assert lifted != pytest.approx(hand.ratio(UNIT, 2, 8, 0.45, 0.50, 0.0), rel=1e-6)


def test_hand_check_takes_one_output():
    with pytest.raises(hand.HandError, match="outputs"):
        hand.counts("mirror_trim")


def test_sweep_without_ngspice_fails(monkeypatch):
    monkeypatch.setattr(hand.shutil, "which", lambda name: None)
    with pytest.raises(hand.HandError, match="ngspice"):
        hand.sweep()


def test_gate_under_the_threshold_is_refused():
    with pytest.raises(hand.HandError, match="threshold"):
        hand.ratio(UNIT, 2, 8, UNIT.threshold - 0.001, 0.4, 0.0)


@pytest.mark.parametrize("simulated, agreed", [
    (4.0, True), (2.0, False), (8.0, False), (0.25, False),
    (4.0 / 1.24, True), (4.0 / 1.26, False), (4.0 / 0.76, True), (4.0 / 0.74, False),
    (0.0, False), (-4.0, False),
])
def test_hand_check_catches_a_factor_of_two_and_a_swap(simulated, agreed):
    figures = {"ratio": simulated, "drain_in_v": 0.40, "drain_out_v": 0.40, "source_v": 0.0}
    predicted, _, result = hand.compare(figures)
    assert predicted == pytest.approx(4.0)
    assert result is agreed


def test_fit_recovers_a_known_unit():
    known = hand.Unit(threshold=0.21, gain=1.2e-4, modulation=0.3)
    diode = [(vgs, hand.current(known, 1, vgs, vgs)) for vgs in (0.36, 0.38, 0.40, 0.42, 0.44)]
    output = [(vds, hand.current(known, 1, 0.40, vds)) for vds in (0.30, 0.50)]
    fitted = hand.fit(diode, output)
    assert fitted.threshold == pytest.approx(known.threshold, abs=1e-4)
    assert fitted.gain == pytest.approx(known.gain, rel=1e-3)
    assert fitted.modulation == pytest.approx(known.modulation, abs=1e-4)


def test_recorded_unit_matches_the_kit_model():
    need("ngspice")
    fitted = hand.sweep()
    assert fitted.threshold == pytest.approx(UNIT.threshold, abs=1e-3)
    assert fitted.gain == pytest.approx(UNIT.gain, rel=1e-2)
    assert fitted.modulation == pytest.approx(UNIT.modulation, rel=1e-2)


# ---------------------------------------------------------------- bench logs

def test_extracted_log_agrees_with_the_hand_ratio(capsys):
    assert hand.main(["check", str(CASES / "mirror_bench_tt27.txt")]) == 0
    out = capsys.readouterr().out
    assert "hand_ratio = 4.0000" in out


def test_missing_garbled_and_doubled_logs_fail(tmp_path, capsys):
    assert hand.main(["check", str(tmp_path / "absent.log")]) == 1
    assert hand.main(["check", str(CASES / "mirror_bench_garbled.txt")]) == 1
    text = (CASES / "mirror_bench_tt27.txt").read_text()
    doubled = tmp_path / "doubled.log"
    doubled.write_text(text + "ratio = 2.0\n")
    assert hand.main(["check", str(doubled)]) == 1
    cut = tmp_path / "cut.log"
    cut.write_text(re.sub(r"^source_v = .*$", "", text, flags=re.M))
    assert hand.main(["check", str(cut)]) == 1
    assert capsys.readouterr().out.count("error:") == 4


def test_log_with_half_the_ratio_fails(tmp_path):
    text = (CASES / "mirror_bench_tt27.txt").read_text()
    half = tmp_path / "half.log"
    half.write_text(re.sub(r"^ratio = .*$", "ratio = 2.00008", text, flags=re.M))
    assert hand.main(["check", str(half)]) == 1


def test_non_finite_figure_is_refused():
    with pytest.raises(hand.HandError, match="finite"):
        hand.read_figures("ratio = nan\ndrain_in_v = 0.4\ndrain_out_v = 0.4\nsource_v = 0\n")
