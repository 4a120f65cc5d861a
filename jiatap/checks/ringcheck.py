# ============================================================================
# ringcheck.py : ring closure and contacts against the promises
# ============================================================================
import argparse
import json
import sys
from pathlib import Path

SIDES = ("bottom", "right", "top", "left")
REQUIRED = {"psub": ("Activ", "Metal1", "pSD"), "nwell": ("Activ", "Metal1", "NWell")}
RING_PREFIXES = ("ring_psub_", "ring_nwell_")
CORNERS = {"bottom": "lower right", "right": "upper right", "top": "upper left", "left": "lower left"}


class RingCheckError(ValueError):
    pass


# ---------------------------------------------------------------- inputs

def open_cell(path, cell, error):
    """Layout and top cell of a GDS file; error(text) is raised for a missing or bad one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no layout at {path}")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"layout {path} cannot be read: {reason}") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"layout {path} has no cell {cell}")
    return layout, top


def read_layout(path, cell):
    return open_cell(path, cell, lambda text: RingCheckError(f"{cell}: {text}"))


def read_promises(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"{cell}: no ring promise at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RingCheckError(f"{cell}: ring promise {path} cannot be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("rings"), list):
        raise RingCheckError(f"{cell}: ring promise {path} has no list of rings")
    if data.get("cell") != cell:
        raise RingCheckError(f"{cell}: ring promise {path} is for cell {data.get('cell')!r}")
    for ring in data["rings"]:
        problem = malformed(ring)
        if problem:
            raise RingCheckError(f"{cell}: ring promise {path} is malformed: {problem}")
    return data["rings"]


def is_box(value):
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)
            and value[0] < value[2] and value[1] < value[3])


def is_gds(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(number, int) and not isinstance(number, bool) and number >= 0
                    for number in value))


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def malformed(ring):
    """What is wrong with one promise, or None."""
    if not isinstance(ring, dict):
        return "a ring is not an object"
    name = ring.get("name")
    if not isinstance(name, str) or not name:
        return "a ring has no name"
    kind = ring.get("kind")
    if kind not in REQUIRED:
        return f"ring {name} has kind {kind!r}"
    layers = ring.get("layers")
    if not isinstance(layers, dict):
        return f"ring {name} lists no layers"
    for layer in REQUIRED[kind]:
        if layer not in layers:
            return f"ring {name} promises no {layer}"
    for layer, entry in layers.items():
        if not isinstance(entry, dict) or not is_gds(entry.get("gds")):
            return f"ring {name} gives no GDS layer for {layer}"
        outer, inner = entry.get("outer"), entry.get("inner")
        if not is_box(outer) or not is_box(inner):
            return f"ring {name} gives no annulus for {layer}"
        if not (outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]):
            return f"ring {name} has an inner box of {layer} that is not inside its outer box"
        if not positive(entry.get("space")):
            return f"ring {name} gives no spacing rule for {layer}"
    contacts = ring.get("contacts")
    if not isinstance(contacts, dict) or not is_gds(contacts.get("gds")):
        return f"ring {name} gives no contact layer"
    if not positive(contacts.get("size")) or not positive(contacts.get("pitch")):
        return f"ring {name} gives no contact size and pitch"
    if not is_box(contacts.get("track")):
        return f"ring {name} gives no contact track"
    sides = contacts.get("sides")
    if not isinstance(sides, dict) or sorted(sides) != sorted(SIDES) or not all(map(is_box, sides.values())):
        return f"ring {name} gives no contact band for every side"
    return None


# ---------------------------------------------------------------- geometry

def dbu_box(layout, values):
    import klayout.db as db
    return db.Box(*(round(value / layout.dbu) for value in values))


def drawn(layout, top, gds):
    import klayout.db as db
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def where(layout, region):
    box = region.bbox()
    return f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def area(layout, region):
    return region.area() * layout.dbu ** 2


def annulus(layout, outer, inner):
    import klayout.db as db
    return db.Region(dbu_box(layout, outer)) - db.Region(dbu_box(layout, inner))


def surroundings(layout, outer, inner, space):
    """The annulus widened by the layer's spacing rule on both edges."""
    import klayout.db as db
    grow = round(space / layout.dbu)
    outside = dbu_box(layout, outer).enlarged(grow, grow)
    inside = dbu_box(layout, inner).enlarged(-grow, -grow)
    window = db.Region(outside)
    if not inside.empty() and inside.width() > 0 and inside.height() > 0:
        window -= db.Region(inside)
    return window


# ---------------------------------------------------------------- layers

def check_layer(layout, top, cell, ring, layer):
    entry = ring["layers"][layer]
    label = f"{cell}: {layer} of ring {ring['name']}"
    shapes = drawn(layout, top, entry["gds"])
    promised = annulus(layout, entry["outer"], entry["inner"])
    faults = []

    missing = promised - shapes
    if not missing.is_empty():
        faults.append(f"{label} misses {area(layout, missing):.4f} um2 of its annulus near "
                      f"{where(layout, missing)}")

    # A wire from the ring out of its surroundings, such as a strap to a device
    # inside or a well over the devices, is allowed; anything else there is not.
    window = surroundings(layout, entry["outer"], entry["inner"], entry["space"])
    extra = (shapes & window) - promised
    attached = extra.interacting(shapes & promised).interacting(shapes - window)
    stray = extra - attached
    if not stray.is_empty():
        faults.append(f"{label} has {area(layout, stray):.4f} um2 outside its annulus near "
                      f"{where(layout, stray)}")

    pieces = list((shapes & promised).each_merged())
    holes = sum(piece.holes() for piece in pieces)
    if len(pieces) != 1 or holes != 1:
        faults.append(f"{label} is not one closed loop ({count(len(pieces), 'piece')}, {count(holes, 'hole')})")
    return faults


# ---------------------------------------------------------------- contacts

def track_position(track, x, y):
    """Distance along the track from its lower left corner, counterclockwise, or None."""
    x0, y0, x1, y1 = track
    across, up = x1 - x0, y1 - y0
    if y == y0 and x0 <= x <= x1:
        return x - x0
    if x == x1 and y0 <= y <= y1:
        return across + y - y0
    if y == y1 and x0 <= x <= x1:
        return across + up + x1 - x
    if x == x0 and y0 <= y <= y1:
        return 2 * across + up + y1 - y
    return None


def side_along(track, position, leaving):
    """The side a gap leaves from (leaving) or arrives on, so a corner counts once."""
    x0, y0, x1, y1 = track
    across, up = x1 - x0, y1 - y0
    ends = (0, across, across + up, 2 * across + up, 2 * (across + up))
    for side, start, end in zip(SIDES, ends, ends[1:]):
        if (start <= position < end) if leaving else (start < position <= end):
            return side
    return SIDES[0] if leaving else SIDES[-1]


def place(track, start, end):
    first, second = side_along(track, start, True), side_along(track, end, False)
    if first == second:
        return f"on the {first} side"
    if (SIDES.index(second) - SIDES.index(first)) % 4 == 1:
        return f"around the {CORNERS[first]} corner"
    return f"from the {first} side to the {second} side"


def check_contacts(layout, top, cell, ring):
    import klayout.db as db
    promised = ring["contacts"]
    label = f"{cell}: contacts of ring {ring['name']}"
    dbu = layout.dbu
    size = round(promised["size"] / dbu)
    pitch = round(promised["pitch"] / dbu)
    track = tuple(round(value / dbu) for value in promised["track"])
    bands = db.Region()
    for side in SIDES:
        bands.insert(dbu_box(layout, promised["sides"][side]))
    bands.merge()
    faults = []

    for layer in ("Activ", "Metal1"):
        entry = ring["layers"][layer]
        if not (bands - annulus(layout, entry["outer"], entry["inner"])).is_empty():
            faults.append(f"{label}: the contact bands leave the {layer} annulus")

    positions = []
    found = drawn(layout, top, promised["gds"]).interacting(bands)
    for contact in found.each():
        box = contact.bbox()
        near = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
        if not contact.is_box() or box.width() != size or box.height() != size:
            faults.append(f"{label}: the contact near {near} is not a {promised['size']:g} um square")
            continue
        if not (db.Region(box) - bands).is_empty():
            faults.append(f"{label}: the contact near {near} crosses the edge of its band")
            continue
        position = track_position(track, box.center().x, box.center().y)
        if position is None:
            faults.append(f"{label}: the contact near {near} is off the centre line of the track")
            continue
        positions.append((position, box.center()))

    if not positions:
        faults.append(f"{label}: no contact on the track")
        return faults

    positions.sort(key=lambda item: item[0])
    perimeter = 2 * ((track[2] - track[0]) + (track[3] - track[1]))
    following = positions[1:] + [(positions[0][0] + perimeter, positions[0][1])]
    for (start, first), (end, second) in zip(positions, following):
        gap = end - start
        if gap <= pitch:
            continue
        where_gap = place(track, start, end % perimeter or perimeter)
        faults.append(f"{label}: contacts {gap * dbu:.3f} um apart {where_gap} between "
                      f"({first.x * dbu:.3f}, {first.y * dbu:.3f}) and ({second.x * dbu:.3f}, "
                      f"{second.y * dbu:.3f}), over the {promised['pitch']:.3f} um pitch")
    return faults


# ---------------------------------------------------------------- cells

def check_ring(layout, top, cell, ring):
    faults = []
    for layer in ring["layers"]:
        faults += check_layer(layout, top, cell, ring, layer)
    faults += check_contacts(layout, top, cell, ring)
    return faults


def check_cell(folder, cell):
    """Faults of every ring of one built cell, and the number of rings it promised."""
    folder = Path(folder)
    try:
        rings = read_promises(folder / f"{cell}.rings.json", cell)
        layout, top = read_layout(folder / f"{cell}.gds", cell)
    except RingCheckError as error:
        return 0, [str(error)]
    if not rings and cell.startswith(RING_PREFIXES):
        return 0, [f"{cell}: named as a ring cell but promises no ring"]
    faults = []
    for ring in rings:
        faults += check_ring(layout, top, cell, ring)
    return len(rings), faults


def cells_in(folder):
    folder = Path(folder)
    names = {path.name.removesuffix(".gds") for path in folder.glob("*.gds")}
    names |= {path.name.removesuffix(".rings.json") for path in folder.glob("*.rings.json")}
    return sorted(names)


def check(folder, cells=None):
    """Print one line per fault; return the failed cells and the number of rings checked."""
    cells = list(cells) if cells else cells_in(folder)
    failed, count = [], 0
    if not cells:
        print(f"no layouts in {folder}")
        return [str(folder)], 0
    for cell in cells:
        rings, faults = check_cell(folder, cell)
        count += rings
        for fault in faults:
            print(fault)
        if faults:
            failed.append(cell)
    return failed, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatap.checks.ringcheck")
    parser.add_argument("folder", help="folder of CELL.gds and CELL.rings.json")
    parser.add_argument("cells", nargs="*", help="cells to check, by default every cell in the folder")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or cells_in(arguments.folder)
    failed, count = check(arguments.folder, cells)
    if failed:
        print(f"ring check failed for {', '.join(failed)}")
        return 1
    print(f"ring check passed for {count} rings in {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
