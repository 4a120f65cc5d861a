# ============================================================================
# test_row.py : finger sequence and parameter checks
# ============================================================================
import pytest

from jiatap.pcell import ParameterError, check_mos
from jiatap.primitives.buffer_row import (BufferRowParams, devices, params_from,
                                          starving_length)
from jiatap.primitives.row import Device, gate_pitch, sequence
from jiatap.tech import KitError, Tech

from .conftest import KIT


# ---------------------------------------------------------------- sequence

def test_shared_nets_share_diffusion():
    fingers, nets = sequence([Device("a", "g1", "A", "VSS"), Device("b", "g2", "VSS", "B")], "VSS")
    assert [finger.device for finger in fingers] == ["dummy", "a", "b", "dummy"]
    assert nets == ["VSS", "A", "VSS", "B", "VSS"]


def test_private_nets_get_an_isolation_finger():
    fingers, nets = sequence([Device("a", "g1", "A", "B"), Device("b", "g2", "C", "D")], "VDD")
    assert [finger.device for finger in fingers] == ["dummy", "a", "isolation", "b", "dummy"]
    assert [finger.gate for finger in fingers] == ["VDD", "g1", "VDD", "g2", "VDD"]
    assert nets == ["VDD", "A", "B", "C", "D", "VDD"]


def test_two_finger_device_shares_its_drain():
    fingers, nets = sequence([Device("p", "g", "VDD", "OUT", 2)], "VDD")
    assert nets == ["VDD", "VDD", "OUT", "VDD", "VDD"]
    assert len(fingers) == 4


def test_empty_row_and_bad_finger_count_are_refused():
    with pytest.raises(ParameterError):
        sequence([], "VSS")
    with pytest.raises(ParameterError):
        sequence([Device("a", "g", "A", "B", 0)], "VSS")


def test_buffer_row_stage_pitch_is_common():
    params = BufferRowParams(4)
    rails = ("VSS", "VSS", "VDD", "VDD")
    counts = [len(sequence(listed, rail)[0]) for listed, rail in zip(devices(params), rails)]
    # four stages with three lead stages, the replica and two end stages: ten units
    assert counts == [2 * 10 + 2, 5 * 10 + 2, 5 * 10 + 2, 2 * 10 + 2]


def test_stage_needs_no_isolation_of_its_own():
    # the isolation fingers are devices of the stage, so the strips share every diffusion
    for listed, rail in zip(devices(BufferRowParams(3)), ("VSS", "VSS", "VDD", "VDD")):
        fingers, _ = sequence(listed, rail)
        assert not [finger for finger in fingers if finger.device == "isolation"]


def test_switch_strips_share_the_stage_output_and_tap():
    _, nmos, pmos, _ = devices(BufferRowParams(2))
    # unit 3, after the three lead stages, is the replica with TAP0
    for listed, rail, node in ((nmos, "VSS", "X3"), (pmos, "VDD", "Y3")):
        _, nets = sequence(listed, rail)
        stage = nets[16:22]
        assert stage == [rail, node, "L3", node, "TAP0", rail]


def test_starving_pair_fills_one_stage(tech):
    length = starving_length(tech, 0.13)
    assert length == pytest.approx(0.895)
    assert 2 * gate_pitch(tech, length) == pytest.approx(5 * gate_pitch(tech, 0.13))


# ---------------------------------------------------------------- parameters

@pytest.mark.parametrize("stages", [0, -1, 2.5, True])
def test_stage_count_below_one_or_fractional_is_refused(tech, stages):
    with pytest.raises(ParameterError, match="stage count"):
        BufferRowParams(stages).check(tech)


def test_finger_width_rules(tech):
    check_mos(tech, 0.25, 0.13, 1)
    check_mos(tech, 0.30, 0.13, 1)
    check_mos(tech, 0.305, 0.13, 1)
    with pytest.raises(ParameterError, match="multiple of 10 nm"):
        check_mos(tech, 0.255, 0.13, 1)
    with pytest.raises(ParameterError, match="multiple of 10 nm"):
        BufferRowParams(4, nmos_width=0.295).check(tech)
    with pytest.raises(ParameterError, match="under the PCell minimum"):
        check_mos(tech, 0.14, 0.13, 1)
    with pytest.raises(ParameterError, match="off the"):
        check_mos(tech, 0.3033, 0.13, 1)


def test_gate_length_under_minimum_is_refused(tech):
    check_mos(tech, 0.6, 0.13, 1)
    with pytest.raises(ParameterError, match="gate length"):
        check_mos(tech, 0.6, 0.125, 1)
    with pytest.raises(ParameterError, match="gate length"):
        BufferRowParams(4, length=0.12).check(tech)


def test_unknown_kit_in_parameters_is_refused():
    params = BufferRowParams(4, kit="nokit")
    with pytest.raises(KitError):
        Tech(params.kit, KIT)


def test_cell_names_and_overrides():
    assert params_from("buffer_row_16").stages == 16
    assert params_from("buffer_row_4", "nmos_width=0.8").nmos_width == pytest.approx(0.8)
    assert params_from("buffer_row_4", "pstarving_width=4").pstarving_width == pytest.approx(4.0)
    for name, text in (("buffer_row_x", ""), ("mirror_4", ""), ("buffer_row_4", "width=1"),
                       ("buffer_row_4", "nmos_width=wide"), ("buffer_row_4", "stages=8")):
        with pytest.raises(ParameterError):
            params_from(name, text)


# ---------------------------------------------------------------- overrides

def test_overrides_read_each_field_type():
    from dataclasses import dataclass

    from jiatap.pcell import overrides

    @dataclass
    class Sample:
        count: int
        width: float = 1.0
        ring: bool = True
        weights: tuple = (1,)
        kit: str = "ihp-sg13g2"

    values = overrides("width=0.4,ring=0,weights=1/2/4,kit=nokit", Sample, "sample", fixed=("count",))
    assert values == {"width": 0.4, "ring": False, "weights": (1, 2, 4), "kit": "nokit"}
    for text in ("count=3", "depth=1", "width=wide", "ring=yes", "weights=1/x"):
        with pytest.raises(ParameterError):
            overrides(text, Sample, "sample", fixed=("count",))
