# ============================================================================
# row.py : shared-diffusion MOS row on one multi-finger PCell
# ============================================================================
from dataclasses import dataclass, field

from ..pcell import ParameterError, check_mos, mos


@dataclass
class Device:
    """A transistor of the row, listed left to right with its outer nets."""
    name: str
    gate: str
    left: str
    right: str
    fingers: int = 1


@dataclass
class Finger:
    gate: str
    device: str          # device name, "isolation" or "dummy"
    x: float = 0.0       # gate centre, once placed


@dataclass
class Strip:
    kind: str
    width: float         # finger width
    length: float
    rail: str
    fingers: list
    diffusions: list     # net of every contacted strip, left to right
    geometry: object = None
    diffusion_x: list = field(default_factory=list)


# ---------------------------------------------------------------- sequence

def sequence(devices, rail):
    """Fingers and diffusion nets, with an isolation finger where two nets meet."""
    if not devices:
        raise ParameterError("a row needs at least one device")
    fingers = [Finger(rail, "dummy")]
    diffusions = [rail, devices[0].left]

    for device in devices:
        if device.fingers < 1 or int(device.fingers) != device.fingers:
            raise ParameterError(f"device {device.name} has {device.fingers} fingers")
        if diffusions[-1] != device.left:
            fingers.append(Finger(rail, "isolation"))
            diffusions.append(device.left)
        ends = (device.left, device.right)
        for number in range(device.fingers):
            fingers.append(Finger(device.gate, device.name))
            diffusions.append(ends[(number + 1) % 2])

    fingers.append(Finger(rail, "dummy"))
    diffusions.append(rail)
    return fingers, diffusions


# ---------------------------------------------------------------- row

def row(layout, tech, kind, width, length, rail, devices):
    """One Activ strip: the kit PCell with a finger for every device, isolation and dummy."""
    check_mos(tech, width, length, 1, kind)
    fingers, diffusions = sequence(devices, rail)
    geometry = mos(layout, tech, kind, width, length, len(fingers))
    for finger, (x0, x1) in zip(fingers, geometry.gates):
        finger.x = round((x0 + x1) / 2, 4)
    strip = Strip(kind, width, length, rail, fingers, diffusions, geometry)
    strip.diffusion_x = [round((x0 + x1) / 2, 4) for x0, x1 in geometry.strips]
    return strip


def gate_pitch(tech, length):
    """Contacted gate pitch of one finger: gate, two contact spacings and a contact."""
    return round(length + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f"), 4)
