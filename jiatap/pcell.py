# ============================================================================
# pcell.py : SG13_dev PCell instances with readable geometry
# ============================================================================
from dataclasses import dataclass

from .tech import KitError

MOS_KINDS = ("nmos", "pmos")

# A finger narrower than this gets contacts only on the 10 nm grid.
CONTACTED_WIDTH = 0.3


class ParameterError(ValueError):
    pass


def microns(value):
    """PCell parameters are strings such as '0.5u'."""
    return f"{round(value, 4):g}u"


def check_mos(tech, width, length, fingers, kind="nmos"):
    """Reject a finger the PCell would draw without contacts, or too short a gate."""
    min_length = tech.microns(f"{kind}_minL")
    min_width = tech.microns(f"{kind}_minW")
    if length < min_length - 1e-9:
        raise ParameterError(f"gate length {length} um is under the kit's {min_length} um")
    if fingers < 1 or int(fingers) != fingers:
        raise ParameterError(f"finger count {fingers} must be a whole number of at least 1")
    if width < min_width - 1e-9:
        raise ParameterError(f"finger width {width} um is under the PCell minimum of {min_width} um")
    if width < CONTACTED_WIDTH - 1e-9 and abs(width * 100 - round(width * 100)) > 1e-6:
        raise ParameterError(
            f"finger width {width} um is under {CONTACTED_WIDTH} um and not a multiple of 10 nm, "
            "so the PCell would draw no contacts")
    if abs(width / tech.grid - round(width / tech.grid)) > 1e-6:
        raise ParameterError(f"finger width {width} um is off the {tech.grid} um grid")
    if abs(length / tech.grid - round(length / tech.grid)) > 1e-6:
        raise ParameterError(f"gate length {length} um is off the {tech.grid} um grid")


@dataclass
class MosGeometry:
    """Where a multi-finger PCell put its gates and contacted strips (um, cell origin)."""
    cell: object
    gates: list          # (x0, x1) of each gate finger, left to right
    strips: list         # (x0, x1) of each source or drain Metal1 strip
    active: tuple        # (x0, y0, x1, y1) of the Activ strip
    implant: tuple       # (y0, y1) of the pSD the PCell draws, or None


def library(tech):
    import pya
    lib = pya.Library.library_by_name(tech.files["library"])
    if lib is None:
        raise KitError(
            f"PCell library {tech.files['library']} is not loaded; run under "
            "'klayout -zz -r' with KLAYOUT_PATH set to the kit's klayout folder")
    return lib


def mos(layout, tech, kind, finger_width, length, fingers):
    """One multi-finger transistor strip of the kit's PCell."""
    if kind not in MOS_KINDS:
        raise ParameterError(f"unknown transistor kind '{kind}'")
    check_mos(tech, finger_width, length, fingers, kind)
    library(tech)
    params = {"w": microns(finger_width * fingers), "l": microns(length), "ng": str(fingers)}
    cell = layout.create_cell(kind, tech.files["library"], params)
    if cell is None:
        raise KitError(f"the kit's PCell {kind} could not be made with {params}")
    return read_mos(layout, tech, cell)


def read_mos(layout, tech, cell):
    def boxes(name):
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            return []
        found = set()
        for shape in cell.each_shape(index):
            box = shape.dbbox()
            found.add((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
        return sorted(found)

    gates = sorted({(x0, x1) for x0, _, x1, _ in boxes("GatPoly")})
    contacts = boxes("Cont")
    strips = sorted({(x0, x1) for x0, _, x1, _ in contacts})
    active = max(boxes("Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    if len(strips) != len(gates) + 1:
        raise KitError(f"PCell {cell.name} has {len(gates)} gates but {len(strips)} contacted strips")
    implants = boxes("pSD")
    implant = (min(box[1] for box in implants), max(box[3] for box in implants)) if implants else None
    return MosGeometry(cell, gates, strips, active, implant)


def overrides(text, params, family, fixed=()):
    """Parameter overrides such as 'nmos_width=0.4,ring=0' read by the field types
    of a parameter dataclass; fields named in fixed come from the cell's name."""
    from dataclasses import fields
    kinds = {field.name: field.type for field in fields(params)}
    values = {}
    for item in filter(None, text.split(",")):
        key, _, value = item.partition("=")
        if key not in kinds or key in fixed:
            raise ParameterError(f"unknown {family} parameter '{key}'")
        kind = kinds[key]
        try:
            if kind in (str, "str"):
                values[key] = value
            elif kind in (bool, "bool"):
                if value not in ("0", "1", "true", "false"):
                    raise ValueError(value)
                values[key] = value in ("1", "true")
            elif kind in (int, "int"):
                values[key] = int(value)
            elif kind in (tuple, "tuple"):
                values[key] = tuple(int(part) for part in value.split("/"))
            else:
                values[key] = float(value)
        except ValueError:
            raise ParameterError(f"{family} parameter {key} = '{value}' cannot be read") from None
    return values
