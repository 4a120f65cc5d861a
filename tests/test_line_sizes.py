# ============================================================================
# test_line_sizes.py : row defaults and stage schematic from the sizing
# ============================================================================
import re
import sys

import pytest

from jiatap.pcell import ParameterError
from jiatap.primitives.buffer_row import LEAD_STAGES, BufferRowParams, devices, stage_nets
from jiatap.tdc import sizing
from jiatap.tdc.sizing import SizingError

from .conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "xschem"))
import rows  # noqa: E402
import stage  # noqa: E402

# the end dummies as rows.py listed them by hand
DRAWN_DUMMIES = [("pmos", "6u", "0.895u", "VDD"), ("pmos", "6u", "0.895u", "VDD"),
                 ("pmos", "0.775u", "0.13u", "VDD"), ("pmos", "0.775u", "0.13u", "VDD"),
                 ("nmos", "0.3u", "0.13u", "VSS"), ("nmos", "0.3u", "0.13u", "VSS"),
                 ("nmos", "3u", "0.895u", "VSS"), ("nmos", "3u", "0.895u", "VSS")]


@pytest.fixture
def sized(tmp_path, monkeypatch):
    """Points the sizing at an edited copy of measured.toml, and back afterwards."""
    def edit(pattern, replacement):
        text = sizing.MEASURED.read_text()
        changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        assert count == 1, pattern
        copy = tmp_path / "measured.toml"
        copy.write_text(changed)
        monkeypatch.setattr(sizing, "MEASURED", copy)
        sizing.row_strips.cache_clear()
        return copy

    sizing.row_strips.cache_clear()
    yield edit
    sizing.row_strips.cache_clear()


def widths(text):
    """Device name to (w, l, ng) in a schematic."""
    found = re.findall(r"\{name=(M\w+)\nl=(\S+)\nw=(\S+)\nng=(\d+)\n", text)
    return {name: (width, length, int(fingers)) for name, length, width, fingers in found}


# ---------------------------------------------------------------- today's sizes

def test_strips_of_the_sizing():
    strips = sizing.row_strips()
    assert (strips.nstarving_width, strips.nmos_width, strips.pmos_width, strips.pstarving_width) == \
        (3.0, 0.3, 0.775, 6.0)
    assert (strips.length, strips.starving_length, strips.starving_fingers) == (0.13, 0.895, 2)


def test_row_defaults_are_the_sizing():
    params = BufferRowParams(4)
    assert (params.nstarving_width, params.nmos_width, params.pmos_width, params.pstarving_width,
            params.length) == (3.0, 0.3, 0.775, 6.0, 0.13)


def test_stage_schematic_is_the_drawn_one_but_for_its_title():
    drawn = (CASES / "stage_drawn.sch").read_text().splitlines()
    written = stage.schematic().splitlines()
    assert len(written) == len(drawn)
    changed = [number for number, (old, new) in enumerate(zip(drawn, written)) if old != new]
    assert changed == [6]
    assert written[6] == drawn[6].replace("delay stage}", "delay stage, written by stage.py}")


def test_row_dummies_are_the_drawn_ones():
    assert rows.dummies(sizing.row_strips()) == DRAWN_DUMMIES


def test_committed_schematics_are_the_generator_output():
    assert (ROOT / "xschem" / "stage.sch").read_text() == stage.schematic()
    for stages in (4, 16, 32):
        assert (ROOT / "xschem" / f"buffer_row_{stages}.sch").read_text() == rows.schematic(stages)


def test_stage_devices_are_the_row_devices_of_one_stage():
    """Gate, diffusion nets and fingers of every device against the replica stage of the layout."""
    nets = {"IN": "in", "OUT": "out", "TAP": "tap", "x": "x", "y": "y"}
    unit = stage_nets(LEAD_STAGES, 1)
    rename = {net: unit[key] for net, key in nets.items()}
    drawn = {device.name: device for strip in devices(BufferRowParams(1)) for device in strip}
    listed = stage.devices(sizing.row_strips())
    assert len(listed) == 10
    for name, _, _, _, fingers, drain, gate, source in listed:
        device = drawn[f"{name}_{LEAD_STAGES}"]
        assert rename.get(gate, gate) == device.gate
        assert {rename.get(drain, drain), rename.get(source, source)} == {device.left, device.right}
        assert fingers == device.fingers


# ---------------------------------------------------------------- changed figures

def test_a_changed_strip_moves_the_schematics_and_the_row_default(sized):
    sized(r"^pmos_width_um\s*=.*$", "pmos_width_um  = 0.8")
    assert BufferRowParams(4).pmos_width == 0.8
    assert BufferRowParams(4, pmos_width=0.9).pmos_width == 0.9
    found = widths(stage.schematic())
    assert found["MPL"] == found["MPI"] == found["MP3"] == ("0.8u", "0.13u", 1)
    assert found["MPS"] == ("1.6u", "0.13u", 2)
    assert found["MNS"] == ("0.6u", "0.13u", 2)
    assert ("pmos", "0.8u", "0.13u", "VDD") in rows.dummies(sizing.row_strips())


def test_a_changed_starving_strip_moves_the_stage(sized):
    sized(r"^nstarving_um\s*=.*$", "nstarving_um   = 3.5")
    assert BufferRowParams(4).nstarving_width == 3.5
    assert widths(stage.schematic())["MNB"] == ("7u", "0.895u", 2)


@pytest.mark.parametrize("length", ["0.9", "0.89"])
def test_a_starving_length_off_the_stage_pitch_fails(sized, tech, length):
    sized(r"^starving_length_um\s*=.*$", f"starving_length_um = {length}")
    with pytest.raises(ParameterError, match="starving length"):
        BufferRowParams(4).check(tech)


def test_the_sized_row_passes_its_own_check(tech):
    BufferRowParams(4).check(tech)


def test_an_overridden_gate_length_leaves_the_sized_starving_length_aside(sized, tech):
    sized(r"^starving_length_um\s*=.*$", "starving_length_um = 0.9")
    BufferRowParams(4, length=0.15).check(tech)


def test_starving_fingers_the_row_cannot_draw_fail(sized, tech):
    sized(r"^starving_fingers\s*=.*$", "starving_fingers = 3")
    assert widths(stage.schematic())["MPB"] == ("18u", "0.895u", 3)
    with pytest.raises(ParameterError, match="starving fingers"):
        BufferRowParams(4).check(tech)


# ---------------------------------------------------------------- garbled figures

@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^pmos_width_um\s*=.*$", 'pmos_width_um  = "0.775u"', "not a number"),
    (r"^nstarving_um\s*=.*$", "nstarving_um   = -3.0", "above zero"),
    (r"^length_um\s*=.*$", "", "stage.length_um is missing"),
    (r"^starving_fingers\s*=.*$", "starving_fingers = 2.5", "not a whole number"),
    (r"^\[stage\]$", "[stage", "cannot read"),
])
def test_a_garbled_strip_figure_fails(sized, tmp_path, monkeypatch, capsys, pattern, replacement, message):
    sized(pattern, replacement)
    with pytest.raises(SizingError, match=message):
        sizing.row_strips()
    with pytest.raises(SizingError, match=message):
        BufferRowParams(4)
    with pytest.raises(SizingError, match=message):
        rows.schematic(4)
    monkeypatch.setattr(stage, "FOLDER", tmp_path)
    assert stage.main() == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "stage.sch").exists()


def test_the_generator_writes_the_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(stage, "FOLDER", tmp_path)
    assert stage.main() == 0
    assert (tmp_path / "stage.sch").read_text() == stage.schematic()
