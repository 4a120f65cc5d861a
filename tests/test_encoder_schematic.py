# ============================================================================
# test_encoder_schematic.py : devices and ports of the encoder schematic
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))

import encoder as generator  # noqa: E402
import logic  # noqa: E402
from jiatap.tdc.sizing import SizingError, size  # noqa: E402


class Recorder(logic.Sheet):
    def __init__(self):
        super().__init__("test", "test")
        self.devices = {}

    def device(self, kind, name, width, drain, gate, source, length=logic.LENGTH_UM, fingers=1, row=0):
        super().device(kind, name, width, drain, gate, source, length, fingers, row)
        self.devices[name] = (kind, width, drain, gate, source)


@pytest.fixture(scope="module")
def devices():
    sheet = Recorder()
    generator.draw(sheet, size().value)
    return sheet.devices


def test_ports_in_order():
    names = [net for net, _ in generator.PINS]
    assert names[:3] == ["T1", "T2", "T3"] and names[31] == "T32"
    assert names[32] == "TB1" and names[63] == "TB32"
    assert names[64:] == ["EVALN", "LATCH", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "VDD", "VSS"]


def test_eval_drivers_run_from_evaln_to_the_eval_net_at_the_sizing_widths(devices):
    value = size().value
    assert devices["MNEV1"][3] == "EVALN"
    assert devices["MNEV3"][2] == "EVAL"
    assert devices["MNEV2"][1] == pytest.approx(value("eval2_n_um"))
    assert devices["MPEV3"][1] == pytest.approx(value("eval3_p_um"))


def test_one_hot_gate_takes_eval_at_the_output_and_two_complements_below(devices):
    stack = [devices[f"MNH5{letter}"] for letter in "ABCD"]
    assert [gate for _, _, _, gate, _ in stack] == ["EVAL", "T5", "TB6", "TB7"]
    assert stack[0][2] == "HN5" and stack[-1][4] == "VSS"
    assert all(devices[f"MPH5{letter}"][2:5:2] == ("HN5", "VDD") for letter in "ABCD")


def test_complements_beyond_tap_32_are_tied_high(devices):
    assert [devices[f"MNH31{letter}"][3] for letter in "ABCD"] == ["EVAL", "T31", "TB32", "VDD"]
    assert [devices[f"MNH32{letter}"][3] for letter in "ABCD"] == ["EVAL", "T32", "VDD", "VDD"]


def test_rom_pulls_down_the_ones_of_each_word(devices):
    pulldowns = [(drain, gate) for name, (_, _, drain, gate, _) in devices.items() if name.startswith("MR")]
    # 5 = 000101, 31 = 011111, 32 = 100000
    assert {drain for drain, gate in pulldowns if gate == "WL5"} == {"BL0", "BL2"}
    assert {drain for drain, gate in pulldowns if gate == "WL31"} == {"BL0", "BL1", "BL2", "BL3", "BL4"}
    assert {drain for drain, gate in pulldowns if gate == "WL32"} == {"BL5"}
    assert [sum(drain == f"BL{bit}" for drain, _ in pulldowns) for bit in range(6)] == [16] * 5 + [1]


def test_bit_lines_precharge_while_eval_is_low(devices):
    for bit in range(6):
        assert devices[f"MPRE{bit}"][0] == "pmos"
        assert devices[f"MPRE{bit}"][2:] == (f"BL{bit}", "EVAL", "VDD")


def test_code_latch_is_open_while_latch_is_high(devices):
    assert devices["MNLI3"][2:] == ("X3", "LATCH", "OB3")
    assert devices["MPLI3"][3] == "LATCHB"
    assert devices["MNLG3"][3] == "LATCHB" and devices["MPLG3"][3] == "LATCH"
    assert devices["MNCO3"][2:4] == ("CODE3", "XB3")


def test_even_driver_count_fails():
    sizing = size()
    widths = {f"eval{index}_{kind}_um": 1.0 for index in (1, 2) for kind in "np"}

    def value(name):
        if name in widths:
            return widths[name]
        if name.startswith("eval"):
            raise SizingError(name)
        return sizing.value(name)

    with pytest.raises(SizingError, match="active low"):
        generator.drivers(value)


def test_written_schematic_multiplies_nothing_and_uses_only_kit_devices():
    text = generator.schematic(size())
    assert set(re.findall(r"\bm=(\S+)", text)) == {"1"}
    symbols = set(re.findall(r"^C \{(\S+?)\}", text, re.M))
    assert symbols <= {"sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym", "lab_pin.sym", "ipin.sym",
                       "opin.sym", "iopin.sym"}
