# ============================================================================
# test_register.py : clock phases and slave feed of the sampler register
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))

import logic  # noqa: E402
from jiatap.tdc.sizing import size  # noqa: E402


class Recorder(logic.Sheet):
    def __init__(self):
        super().__init__("test", "test")
        self.devices = {}

    def device(self, kind, name, width, drain, gate, source, length=logic.LENGTH_UM, fingers=1, row=0):
        super().device(kind, name, width, drain, gate, source, length, fingers, row)
        self.devices[name] = (kind, width, drain, gate, source)


def registered(clear):
    sheet = Recorder()
    logic.register(sheet, size().value, clear)
    return sheet.devices


@pytest.fixture(params=[False, True], ids=["sampler", "flop"])
def devices(request):
    return registered(request.param)


def test_master_gates_switch_on_phases_2_and_3(devices):
    assert devices["MPG1"][2:] == ("M", "C3", "DB")
    assert devices["MNG1"][2:] == ("M", "C2", "DB")
    assert devices["MPG2"][2:] == ("M", "C2", "MF")
    assert devices["MNG2"][2:] == ("M", "C3", "MF")
    assert devices["MPCK3"][2:] == ("C3", "C2", "VDD")


def test_slave_is_fed_by_its_own_inverter_from_the_master_output(devices):
    assert devices["MPMS"][2:] == ("MS", "MB", "VDD")
    assert devices["MNMS"][2:] == ("MS", "MB", "VSS")
    assert {devices[name][4] for name in ("MPG3", "MNG3")} == {"MS"}
    assert {name for name, (_, _, _, gate, _) in devices.items() if gate == "MB"} == {"MPMF", "MNMF", "MPMS", "MNMS"}
    assert not [name for name, (_, _, drain, _, source) in devices.items() if "MB" in (drain, source)
                and name.startswith(("MPG", "MNG"))]


def test_outputs_take_q_from_the_slave_node_which_holds_the_inverse_of_d(devices):
    assert devices["MPQ"][2:4] == ("Q", "S")
    assert devices["MPQN"][2:4] == ("QN", "SB")


def test_input_gate_widths_come_from_the_sizing(devices):
    value = size().value
    assert devices["MNG1"][1] == pytest.approx(value("input_gate_n_um"))
    assert devices["MPG1"][1] == pytest.approx(value("input_gate_p_um"))
    assert devices["MNMS"][1] == pytest.approx(value("slave_input_n_um"))


def test_clear_pulls_the_slave_node_high_through_a_nor():
    devices = registered(True)
    # CLR high: the NOR gives SB low, so S is held high and Q low
    assert devices["MNSB"][2:] == ("SB", "CLR", "VSS")
    assert devices["MPSB"][3] == "CLR"
    assert devices["MNMB"][2:] == ("MB", "CLR", "VSS")
    assert "MPCLR" not in devices
