# ============================================================================
# test_sizing_parts.py : samplers, stop path and encoder of the TDC sizing
# ============================================================================
import dataclasses
import math
import shutil
import tomllib

import pytest

from jiatap.tdc import kit_tables, sizing
from jiatap.tdc.sizing import CORNERS, MEASURED, Measured, SizingError, Targets

from .conftest import CASES, KIT


def measured():
    return Measured()


def overlaid(name):
    """measured.toml with a case laid over it: tables merged key by key, then the listed keys dropped."""
    case = tomllib.loads((CASES / name).read_text())
    data = tomllib.loads(MEASURED.read_text())
    drops = case.pop("drop", [])

    def merge(into, table):
        for key, value in table.items():
            if isinstance(value, dict) and isinstance(into.get(key), dict):
                merge(into[key], value)
            else:
                into[key] = value
    merge(data, case)
    for dotted in drops:
        *path, key = dotted.split(".")
        table = data
        for part in path:
            table = table[part]
        del table[key]
    result = Measured()
    result.data = data
    return result


def systematic_for(budget_ps, targets=Targets()):
    """dnl_systematic_lsb that sets the aperture budget to budget_ps, at the default stage share."""
    spread = 3.155609                                   # two-sided, 1 - 0.95 ** (1 / 32) a code
    stage = 21.4 * 1.85 / 100
    return targets.dnl_limit_lsb - spread * math.sqrt(2 * budget_ps ** 2 + stage ** 2) / targets.aperture_lsb_ps


# ---------------------------------------------------------------- hand calculations

def test_aperture_budget_by_hand():
    # 1 - 0.95 ** (1 / 32) = 0.16016 % a code, 3.1556 sigma two-sided
    # sigma(DNL) = 0.4 / 3.1556 = 0.126758 LSB, x 64 ps = 8.11254 ps
    # stage (64 - 42.6) ps x 1.85 % = 0.3959 ps
    # sqrt(8.11254^2 - 0.3959^2) / sqrt(2) = 5.7296 ps
    budget, parts = sizing.aperture_budget(measured(), Targets())
    assert parts["miss"] == pytest.approx(0.0016016, rel=1e-4)
    assert parts["stage"] == pytest.approx(0.3959, rel=1e-4)
    assert budget == pytest.approx(5.7296, abs=1e-3)


@pytest.mark.parametrize("nfet, pfet, worse", [(1.85, 0.54, 1.85), (0.54, 1.85, 1.85), (2.5, 3.5, 3.5)])
def test_aperture_budget_takes_the_worse_starving_mismatch(nfet, pfet, worse):
    figures = measured()
    figures.data["stage"]["mismatch_nfet_pct"] = nfet
    figures.data["stage"]["mismatch_pfet_pct"] = pfet
    _, parts = sizing.aperture_budget(figures, Targets())
    assert parts["stage"] == pytest.approx(21.4 * worse / 100)


def test_aperture_budget_with_nothing_left_fails():
    with pytest.raises(SizingError, match="dnl_systematic_lsb"):
        sizing.aperture_budget(measured(), Targets(dnl_systematic_lsb=0.5))
    with pytest.raises(SizingError, match="aperture_lsb_ps"):
        sizing.aperture_budget(measured(), Targets(aperture_lsb_ps=42.0))


def test_threshold_sigma_by_hand():
    # 3.9 / sqrt(0.3 x 0.13) = 19.748 mV, 2.2 / sqrt(0.46 x 0.13) = 8.9964 mV, root sum 21.701 mV
    assert sizing.threshold_sigma_mv(measured(), 0.3, 0.46) == pytest.approx(21.701, abs=1e-3)


def test_stage_edges_by_hand():
    # 0.72 V x (6.23 + 5.27) fF / 37.96 uA = 218.12 ps, 0.72 V x (6.43 + 9.44) fF / 33.76 uA = 338.46 ps
    edges = sizing.stage_edges(measured())
    assert edges["fall"] == pytest.approx(218.12, abs=0.01)
    assert edges["rise"] == pytest.approx(338.46, abs=0.01)


def test_liberty_lookup_by_hand():
    # midway between input slews 174 and 329.4 ps and loads 23.4 and 39 fF:
    # (128.637 + 182.74 + 167.6 + 221.528) / 4 = 175.126 ps
    cells = sizing.Inverter(measured())
    assert cells.lookup("rise_transition", 251.7, 31.2) == pytest.approx(175.126, abs=1e-3)
    assert cells.lookup("rise_transition", 10.0, 23.4) == pytest.approx(100.854)


@pytest.mark.parametrize("slew, load", [(100.0, 0.5), (100.0, 301.0), (2600.0, 10.0)])
def test_liberty_lookup_outside_the_table_fails(slew, load):
    cells = sizing.Inverter(measured())
    with pytest.raises(SizingError, match="outside the tables"):
        cells.lookup("cell_fall", slew, load)


def test_scaled_inverter_by_hand():
    # tap inverter rising into 3 fF behaves as sg13g2_inv_1 into 3 x 1.12 / 0.775 = 4.3355 fF
    cells = sizing.Inverter(measured())
    delay, transition = cells.edge("rise", 0.3, 0.775, 3.0, 96.6)
    assert delay == pytest.approx(cells.lookup("cell_rise", 96.6, 4.33548), rel=1e-5)
    # 39.8334 + (4.33548 - 1) / 22.4 x (127.379 - 39.8334) = 52.870 ps
    assert delay == pytest.approx(52.870, abs=1e-2)
    assert transition == pytest.approx(cells.lookup("rise_transition", 96.6, 4.33548), rel=1e-5)


def test_inverter_capacitances_by_hand():
    # gate: 2.86745 fF / (0.74 + 1.12) um = 1.54164 fF/um
    # fall: slope (902.738 - 543.97) / 120 = 2.98973 ps/fF, 543.97 / 2.98973 - 180 = 1.94599 fF
    # rise: slope (1211.62 - 729.681) / 120 = 4.01616 ps/fF, 729.681 / 4.01616 - 180 = 1.68631 fF
    # the larger over 1.86 um: 1.04623 fF/um
    cells = sizing.Inverter(measured())
    assert cells.gate_ff_um == pytest.approx(1.54164, abs=1e-5)
    assert cells.own_load("fall") == pytest.approx(1.94599, abs=1e-4)
    assert cells.own_load("rise") == pytest.approx(1.68631, abs=1e-4)
    assert cells.drain_ff_um == pytest.approx(1.04623, abs=1e-5)


def test_own_capacitance_takes_the_larger_edge_in_both_orders():
    figures = measured()
    table = figures.data["kit_inverter"]
    table["rise_transition_ps"], table["fall_transition_ps"] = table["fall_transition_ps"], table["rise_transition_ps"]
    assert sizing.Inverter(figures).drain_ff_um == pytest.approx(1.94599 / 1.86, abs=1e-5)


def test_sampler_input_capacitance_by_hand():
    # the input inverter's gates only: 1.54164 x (0.3 + 0.46) = 1.17165 fF
    design = sizing.sampler_design(measured(), Targets(), 0.3)
    assert design.input == (0.3, 0.46)
    assert design.input_ff == pytest.approx(1.17165, abs=1e-4)


def test_local_clock_by_hand():
    # phase 1: the slave's two gates, 1.54164 x (0.3 + 0.46) = 1.17165 fF, plus clock 2
    # phase 2: 1.54164 x (0.8 + 2 x 0.46 + 0.3) + clock 3's 1.17165 = 4.28576 fF
    # clock 2 of equal effort with clock 1 (1.17165 fF):
    # (-1.17165 + sqrt(1.17165^2 + 4 x 4.28576 x 1.17165)) / 2 = 1.73033 fF
    # nfet 1.73033 / (1.54164 x 2.51351) = 0.4466 -> 0.45 um, pfet 0.45 x 1.51351 = 0.681 -> 0.69 um
    design = sizing.sampler_design(measured(), Targets(), 0.3)
    assert design.clock1 == (0.3, 0.46)
    assert design.clock2 == (0.45, 0.69)
    assert design.clock3 == (0.3, 0.46)
    assert [step.name for step in design.steps[-3:]] == ["clock 1", "clock 2", "clock 3"]


@pytest.mark.parametrize("nmos, gate", [(0.3, 0.8), (0.75, 0.8), (0.85, 0.85)])
def test_input_gate_nfet_is_the_wider_of_the_balance_width_and_the_input_inverter(nmos, gate):
    design = sizing.sampler_design(measured(), Targets(), nmos)
    assert design.gate[0] == pytest.approx(gate)
    assert design.gate[1] == design.input[1]


def test_register_rows_of_the_sizing():
    sizes = {entry.name: entry for entry in sizing.samplers(measured(), Targets())}
    assert sizes["input_gate_n_um"].value == pytest.approx(0.8)
    assert sizes["input_gate_p_um"].value == pytest.approx(sizes["input_p_um"].value)
    for name, value in (("slave_input_n_um", 0.3), ("slave_input_p_um", 0.46), ("clock3_n_um", 0.3),
                        ("clock3_p_um", 0.46), ("clock2_n_um", 0.45), ("clock2_p_um", 0.69)):
        assert sizes[name].value == pytest.approx(value), name
        assert sizes[name].hand


def test_tree_effort_by_hand():
    # (32 x 1.17165 / 3.55706) ** (1 / 3) = 2.19256
    # level 2 input 2.19256 x 3.55706 / 2 = 3.89958 fF, nfet 3.89958 / (1.54164 x 2.51351) = 1.0064 -> 1.01 um
    figures = measured()
    cells = sizing.Inverter(figures)
    stages, effort = sizing.tree_stages(figures, cells, 3.55706, 1.17165)
    assert effort == pytest.approx(2.19256, abs=1e-4)
    assert [stage[0] for stage in stages] == ["stop buffer", "tree 1", "tree 2", "tree 3"]
    assert stages[2][1] == pytest.approx(1.01)
    # level 3 drives four clock inverters and 3/16 of the 32 x 2.55 um span in metal2:
    # 4 x 1.17165 + 15.3 um x 0.073232 fF/um = 5.80709 fF
    assert stages[3][3] == pytest.approx(5.80709, abs=1e-4)


def test_aperture_is_the_root_sum_of_its_terms():
    design = sizing.sampler_design(measured(), Targets(), 0.3)
    cells = sizing.Inverter(measured())
    for data, terms in design.terms.items():
        assert [name for name, _, _ in terms] == ["input inverter", "input gate", "clock 1", "clock 2", "clock 3"]
        assert terms[0][2] == pytest.approx(720.0 / design.taps[data].transition)
        assert design.aperture[data] == pytest.approx(math.sqrt(sum((sigma / slope) ** 2
                                                                    for _, sigma, slope in terms)))
    assert cells.slope(80.0) == pytest.approx(9.0)


def test_wire_and_bitline_by_hand():
    # metal2: 0.2 um x 18.18 + 2 x 34.798 aF/um = 0.073232 fF/um, pitch 0.13 + 0.16 + 2 x 0.11 = 0.51 um
    # 16 x 0.3 x 1.04623 + 0.46 x 1.04623 + 1.17165 + 32 x 0.51 x 0.073232 = 7.86998 fF
    figures = measured()
    cells = sizing.Inverter(figures)
    assert sizing.wire_ff_um(figures) == pytest.approx(0.073232)
    assert sizing.gate_pitch_um(figures) == pytest.approx(0.51)
    assert sizing.bitline_ff(figures, cells, 0.3, 0.46) == pytest.approx(7.86998, abs=1e-4)


def test_rom_pulldowns_by_hand():
    # words 1 to 32: each of bits 0 to 4 is set in 16 of them, bit 5 only in 32
    assert sizing.pulldowns() == [16, 16, 16, 16, 16, 1]


def test_stop_delay_matches_the_starved_stages_of_the_input_path():
    result = sizing.timing(measured(), Targets())
    assert result.stop_stages == 3 + 1 + 1


def test_chain_capacitor_by_hand():
    # 5 fF / (3.9 x 8.854e-12 / 2.2404 nm = 15.413 fF/um2 x 1 um) = 0.3244 um -> 0.35 um
    sizes = {size.name: size for size in sizing.stop_path(measured(), Targets())}
    assert sizes["chain_cap_w_um"].value == pytest.approx(0.35)


# ---------------------------------------------------------------- code-0 bin and hold

def test_code0_room_by_hand():
    lead = {"a": 20.0, "b": 40.0}
    hold = {"a": 30.0, "b": 10.0}
    stage = {"a": 64.0, "b": 70.0}
    # a: min(20, 44, 30) = 20, b: min(40, 30, 10) = 10
    assert sizing.code0_room(lead, hold, stage, (0.0, 1.0)) == (10.0, "b")
    swapped = {"a": hold["b"], "b": hold["a"]}
    assert sizing.code0_room({"a": 40.0, "b": 20.0}, swapped, {"a": 70.0, "b": 64.0}, (0.0, 1.0)) == (10.0, "a")
    # a bin just past one LSB and one just below zero
    assert sizing.code0_room({"a": 64.5}, {"a": 30.0}, {"a": 64.0}, (0.0, 1.0))[0] == pytest.approx(-0.5)
    assert sizing.code0_room({"a": -0.5}, {"a": 30.0}, {"a": 64.0}, (0.0, 1.0))[0] == pytest.approx(-0.5)


def hand_model():
    """The measured figures without the schematic's code-0 bin, so the IN buffers come from the hand model."""
    figures = measured()
    del figures.data["stop_path"]
    return figures


def test_offset_window_just_past_reach_fails():
    figures = hand_model()
    result = sizing.timing(figures, Targets())
    _, stage = sizing.calibration(figures, Targets())
    lowest = min(result.lead[corner] / stage[corner] for corner in CORNERS)
    inside = sizing.timing(figures, Targets(offset_code0_lsb=(lowest - 0.005, 1.0)))
    assert inside.buffers == result.buffers
    with pytest.raises(SizingError, match="offset_code0_lsb"):
        sizing.timing(figures, Targets(offset_code0_lsb=(lowest + 0.005, 1.0)))


# ---------------------------------------------------------------- timing chain

SCALE = {corner: 0.8 if corner.startswith("ff") else 1.2 if corner.startswith("ss") else 1.0 for corner in CORNERS}


def test_chain_counts_by_hand():
    rest = dict.fromkeys(CORNERS, 2500.0)
    rest["ss_-40"] = 3000.0
    words = dict.fromkeys(CORNERS, 500.0)
    counts, set_by = sizing.chain_counts(100.0, SCALE, rest, words, Targets(), driver_ps=200.0)
    # words: ff (600 / 0.8 - 200) / 100 = 5.5 -> 6 stages; eval round((1000 - 200) / 100) = 8
    # latch 1500 / 100 = 15, valid 15 + ceil(100 / 80) = 17
    # clear: CLK (2000 + 100) / 80 = 26.25, ss_-40 3100 / 120 = 25.8, ff (2500 + 100) / 80 = 32.5 -> 33
    assert counts == {"eval": 8, "latch": 15, "valid": 17, "clear": 33}
    assert set_by == "line at rest at ff_-40 (2.50 ns)"


@pytest.mark.parametrize("changes, count, late", [
    ({"ss_-40": 4000.0}, 35, "ss_-40"),                    # 4100 / 120 = 34.2 against 2600 / 80 = 32.5
    ({"ss_-40": 3000.0, "ff_125": 2600.0}, 34, "ff_125"),  # 3100 / 120 = 25.8 against 2700 / 80 = 33.75
])
def test_chain_clear_follows_the_later_condition_in_both_orders(changes, count, late):
    rest = dict(dict.fromkeys(CORNERS, 2500.0), **changes)
    counts, set_by = sizing.chain_counts(100.0, SCALE, rest, dict.fromkeys(CORNERS, 0.0), Targets())
    assert counts["clear"] == count
    assert set_by.startswith(f"line at rest at {late}")


def test_chain_clear_after_the_next_clock_edge():
    counts, set_by = sizing.chain_counts(100.0, SCALE, dict.fromkeys(CORNERS, 1000.0), dict.fromkeys(CORNERS, 0.0),
                                         Targets())
    # (2000 + 100) / 80 = 26.25 -> 27
    assert counts["clear"] == 27
    assert set_by == "next CLK edge (2 ns)"


@pytest.mark.parametrize("slow, words, count", [
    ("ff_27", 1000.0, 14),                                 # 1100 / 0.8 / 100 = 13.75 against ss 600 / 1.2 / 100
    ("ss_27", 1300.0, 12),                                 # 1400 / 1.2 / 100 = 11.67 against ff 600 / 0.8 / 100
])
def test_chain_eval_waits_for_the_words_in_both_orders(slow, words, count):
    settled = dict(dict.fromkeys(CORNERS, 500.0), **{slow: words})
    counts, _ = sizing.chain_counts(100.0, SCALE, dict.fromkeys(CORNERS, 1000.0), settled, Targets())
    assert counts["eval"] == count


def test_latch_before_evaluate_fails():
    with pytest.raises(SizingError, match="latch_ns"):
        sizing.chain_counts(100.0, SCALE, dict.fromkeys(CORNERS, 1000.0), dict.fromkeys(CORNERS, 0.0),
                            Targets(latch_ns=1.0))


# ---------------------------------------------------------------- reach of the sizes

def test_aperture_budget_just_past_reach_fails():
    figures = measured()
    targets = Targets()
    best = min(max(sizing.sampler_design(figures, targets, round(0.3 + step * 0.05, 2)).aperture.values())
               for step in range(60))
    inside = Targets(dnl_systematic_lsb=systematic_for(best * 1.002))
    assert max(sizing.choose_sampler(figures, inside).aperture.values()) <= best * 1.002
    with pytest.raises(SizingError, match="dnl_systematic_lsb"):
        sizing.choose_sampler(figures, Targets(dnl_systematic_lsb=systematic_for(best * 0.998)))


@pytest.mark.parametrize("swap", [False, True])
def test_the_worse_data_edge_sets_the_input_pair(swap):
    figures = measured()
    if swap:
        edge = figures.data["stage_edge"]
        for fall, rise in (("output_fall_ff", "output_rise_ff"), ("drain_x_ff", "drain_y_ff"),
                           ("current_nfet_ua", "current_pfet_ua")):
            edge[fall], edge[rise] = edge[rise], edge[fall]
    smallest = sizing.sampler_design(figures, Targets(), 0.3).aperture
    assert (smallest["rise"] > smallest["fall"]) == swap
    between = max(smallest.values()) - 0.01
    assert between > min(smallest.values())
    chosen = sizing.choose_sampler(figures, Targets(dnl_systematic_lsb=systematic_for(between)))
    assert chosen.input[0] > 0.3
    assert max(chosen.aperture.values()) <= between


def test_rom_window_just_past_reach_fails():
    figures = measured()
    base = sizing.timing(figures, Targets())
    latch = base.counts["latch"]
    passed = None
    while latch > base.counts["eval"] + 1:
        targets = Targets(latch_ns=latch * base.chain_ps / 1000)
        try:
            sizing.choose_rom(figures, targets)
        except SizingError as error:
            assert "latch_ns" in str(error)
            break
        passed = latch
        latch -= 1
    else:
        pytest.fail("no latch time short of the evaluate fails")
    assert passed == latch + 1


def test_precharge_window_just_past_reach_fails(monkeypatch):
    figures = measured()
    base = sizing.timing(figures, Targets())
    rom = sizing.choose_rom(figures, Targets())

    # The search widens the precharge pfet until it fits, so the window is set
    # from the fastest precharge that still lets the bit line evaluate in time.
    cells = sizing.Inverter(figures)
    fits = [design for design in (sizing.rom_design(figures, cells, base, rom.pulldown,
                                                    round(sizing.MIN_PMOS_UM + step * sizing.WIDTH_STEP_UM, 2))
                                  for step in range(40))
            if design.evaluate_ps + 100.0 <= design.window_ps]
    stages = math.ceil((min(design.precharge_ps for design in fits) + 100.0) / base.chain_ps)

    def chain(clear):
        counts = dict(base.counts, clear=clear + base.counts["latch"] + 1 - base.counts["eval"])
        return dataclasses.replace(base, counts=counts)

    for clear, fails in ((stages, False), (stages - 1, True)):
        fresh = measured()
        monkeypatch.setattr(sizing, "timing", lambda *_: chain(clear))
        assert sizing.precharge_stages(chain(clear)) == clear
        if fails:
            with pytest.raises(SizingError, match="precharge.*timing_margin_ps"):
                sizing.choose_rom(fresh, Targets())
        else:
            assert sizing.choose_rom(fresh, Targets()).precharge_ps + 100.0 <= clear * base.chain_ps


# ---------------------------------------------------------------- missing and garbled figures

@pytest.mark.parametrize("case, part, message", [
    ("sizing_stage_edge_missing.toml", "samplers", "stage_edge.current_pfet_ua is missing"),
    ("sizing_stage_edge_garbled.toml", "samplers", "stage_edge.current_nfet_ua = '37.96 uA' is not a number"),
    ("sizing_stage_edge_no_run.toml", "samplers", "stage_edge in measured.toml names no run"),
    ("sizing_imbalance_missing_corner.toml", "stop_path", "output_imbalance_pct.ff_125 is missing"),
    ("sizing_kit_mismatch_no_source.toml", "samplers", "kit_mismatch.source is missing"),
    ("sizing_kit_inverter_short_row.toml", "samplers", "kit_inverter.cell_fall_ps must be 49 numbers"),
    ("sizing_kit_inverter_thresholds.toml", "samplers", "slew thresholds 80 % and 20 % are not in order"),
    ("sizing_kit_inverter_loads_unordered.toml", "samplers", "kit_inverter.load_ff must rise"),
    ("sizing_kit_wire_negative.toml", "encoder", "metal2_area_af_um2 = -18.18 must be above zero"),
    ("sizing_row_missing.toml", "samplers", "row.run is missing"),
])
def test_missing_or_garbled_figure_fails(case, part, message):
    with pytest.raises(SizingError, match=message.replace("(", r"\(").replace(".", r"\.")):
        getattr(sizing, part)(overlaid(case), Targets())


def test_garbled_figure_stops_the_command(tmp_path, capsys):
    text = MEASURED.read_text().replace("current_nfet_ua = 37.96", 'current_nfet_ua = "37.96 uA"')
    assert text != MEASURED.read_text()
    (tmp_path / "measured.toml").write_text(text)
    assert sizing.main(["--measured", str(tmp_path / "measured.toml")]) == 1
    assert "is not a number" in capsys.readouterr().err


# ---------------------------------------------------------------- table

def test_every_size_of_the_parts_is_not_simulated_yet():
    figures, targets = measured(), Targets()
    sizes = sizing.samplers(figures, targets) + sizing.stop_path(figures, targets) + sizing.encoder(figures, targets)
    assert {size.part for size in sizes} == {"samplers", "stop", "encoder"}
    assert not [size.name for size in sizes if size.simulated]
    assert not [size.name for size in sizes if not size.hand or not size.source]
    named = [size.spice for size in sizes if size.spice]
    assert len(named) == len(set(named))
    assert all(size.spice for size in sizes if size.unit == "um")


def test_command_prints_the_parts(capsys):
    assert sizing.main([]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines()
            if line.split()[:1] in (["samplers"], ["stop"], ["encoder"])]
    assert len(rows) > 40
    assert all(line.endswith("not simulated yet") for line in rows)


# ---------------------------------------------------------------- kit tables

def test_kit_tables_match_the_kit():
    assert kit_tables.block(MEASURED.read_text()) == kit_tables.tables(KIT)


def test_kit_tables_without_the_kit_fail(tmp_path, capsys):
    with pytest.raises(kit_tables.KitTableError, match="sg13g2_moslv_mismatch.lib is missing"):
        kit_tables.tables(tmp_path)
    assert kit_tables.main(["--kit", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_kit_tables_with_a_garbled_liberty_fail(tmp_path):
    for relative in (kit_tables.MISMATCH, kit_tables.CELLS, kit_tables.EXTRACTION, kit_tables.RULES):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / relative, tmp_path / relative)
    (tmp_path / kit_tables.LIBERTY).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "kit_liberty_garbled.lib", tmp_path / kit_tables.LIBERTY)
    with pytest.raises(kit_tables.KitTableError, match="cell_rise of sg13g2_inv_1 holds 3 values, not 2 x 2"):
        kit_tables.tables(tmp_path)


def test_measured_without_kit_tables_fails():
    with pytest.raises(kit_tables.KitTableError, match="holds no kit tables"):
        kit_tables.block("[stage]\n")


# ---------------------------------------------------------------- schematic buffers and start-up hold

def with_bin(bin_ps, count=16, buffer_ps=26.4):
    figures = measured()
    figures.data["stop_path"] = {"run": "stop-path-nokit", "in_buffers": count, "arm_buffers": 0,
                                 "code0_bin_ps": bin_ps, "buffer_ps": buffer_ps, "chain_stage_ps": 70.2}
    return figures


def test_schematic_buffers_move_by_whole_pairs():
    scale = sizing.unstarved_scale(measured())
    _, (_, _, aim, _) = sizing.schematic_buffers(with_bin(0.0), Targets(), scale)
    # a pair is 52.8 ps: 1.49 pairs short rounds to one pair, 1.51 to two
    assert sizing.schematic_buffers(with_bin(aim), Targets(), scale)[0] == 16
    assert sizing.schematic_buffers(with_bin(aim - 1.49 * 52.8), Targets(), scale)[0] == 18
    assert sizing.schematic_buffers(with_bin(aim - 1.51 * 52.8), Targets(), scale)[0] == 20
    assert sizing.schematic_buffers(with_bin(aim + 1.51 * 52.8), Targets(), scale)[0] == 12


def test_schematic_buffers_aim_by_hand():
    # fastest code over the floor ratio: ss_125 69.447 ps / (54.6 / 42.6) = 54.18 ps is the least
    # (tt_27 56.95, ff_-40 47.553 / 0.79108 = 60.11), and half of it is 27.09 ps
    scale = sizing.unstarved_scale(measured())
    _, (_, _, aim, _) = sizing.schematic_buffers(with_bin(0.0), Targets(), scale)
    assert aim == pytest.approx(27.09, abs=0.01)


def test_schematic_buffers_refuse_an_odd_count_and_a_garbled_bin():
    scale = sizing.unstarved_scale(measured())
    with pytest.raises(SizingError, match="even count"):
        sizing.schematic_buffers(with_bin(0.0, count=15), Targets(), scale)
    with pytest.raises(SizingError, match="not a number"):
        sizing.schematic_buffers(with_bin("wide"), Targets(), scale)
    figures = measured()
    del figures.data["stop_path"]["run"]
    with pytest.raises(SizingError, match="stop_path.run is missing"):
        sizing.schematic_buffers(figures, Targets(), scale)


def test_hold_bits_by_hand():
    # (797.7 ns + 3.0 ns) x 1.25 = 1000.9 ns, 500.4 periods of 2 ns -> 2^9
    bits, need_ns, worst, settle, _ = sizing.hold_bits(measured(), Targets(), {"a": 3000.0})
    assert (bits, worst, settle) == (9, ("pfet", "ff_125"), 797.7)
    assert need_ns == pytest.approx(1000.875)
    # just past 512 periods: (816.2 + 3.0) x 1.25 = 1024.0 ns -> still 9; 816.3 -> 10
    figures = measured()
    figures.data["startup"]["pfet_settle_ns"]["ff_125"] = 816.2
    assert sizing.hold_bits(figures, Targets(), {"a": 3000.0})[0] == 9
    figures.data["startup"]["pfet_settle_ns"]["ff_125"] = 816.3
    assert sizing.hold_bits(figures, Targets(), {"a": 3000.0})[0] == 10


def test_hold_bits_take_the_later_device_in_both_orders():
    figures = measured()
    figures.data["startup"]["nfet_settle_ns"]["tt_27"] = 900.0
    assert sizing.hold_bits(figures, Targets(), {"a": 0.0})[2] == ("nfet", "tt_27")
    figures.data["startup"]["nfet_settle_ns"]["tt_27"] = 700.0
    assert sizing.hold_bits(figures, Targets(), {"a": 0.0})[2] == ("pfet", "ff_125")


def test_hold_bits_without_start_up_figures_fail():
    figures = measured()
    del figures.data["startup"]["run"]
    with pytest.raises(SizingError, match="startup.run is missing"):
        sizing.hold_bits(figures, Targets(), {"a": 0.0})
    figures = measured()
    figures.data["startup"]["pfet_settle_ns"] = {}
    with pytest.raises(SizingError, match="table of corners"):
        sizing.hold_bits(figures, Targets(), {"a": 0.0})


def test_arm_buffers_take_the_bin_off_the_stop_side():
    scale = sizing.unstarved_scale(measured())
    _, (_, _, aim, _) = sizing.schematic_buffers(with_bin(0.0, count=12), Targets(), scale)
    # 1.51 pairs too wide: two pairs of arm buffers, the IN buffers kept for the hold margin
    assert sizing.arm_buffers(with_bin(aim + 1.51 * 52.8, count=12), Targets(), scale) == (12, 4)
    assert sizing.arm_buffers(with_bin(aim + 1.49 * 52.8, count=12), Targets(), scale) == (12, 2)
    with pytest.raises(SizingError, match="fewer than none"):
        sizing.arm_buffers(with_bin(aim - 1.51 * 52.8, count=12), Targets(), scale)
