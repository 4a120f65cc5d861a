# ============================================================================
# kit_tables.py : kit figures of measured.toml, copied from the kit
# ============================================================================
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
MISMATCH = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTION = "libs.tech/magic/ihp-sg13g2-extract.tech"
RULES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
CELL = "sg13g2_inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BEGIN = "# ---- kit tables, written by jiatap/tdc/kit_tables.py, do not edit by hand"
END = "# ---- end of kit tables"


class KitTableError(ValueError):
    pass


def read(kit, relative):
    path = kit / relative
    if not path.is_file():
        raise KitTableError(f"{path} is missing")
    return path.read_text()


def parameter(text, name, path):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise KitTableError(f"{name} not found in {path}")
    return float(match.group(1))


# ---------------------------------------------------------------- liberty

def liberty_cell(text, cell):
    start = re.search(rf"^\s*cell \({cell}\) \{{", text, re.M)
    if not start:
        raise KitTableError(f"cell {cell} not found in {LIBERTY}")
    following = re.compile(r"^\s*cell \(", re.M).search(text, start.end())
    return text[start.end():following.start() if following else len(text)]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", text)]


def liberty_table(body, name):
    match = re.search(rf"{name} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      rf"\s*values \((.*?)\);", body, re.S)
    if not match:
        raise KitTableError(f"table {name} of {CELL} not found in {LIBERTY}")
    slews, loads = numbers(match.group(1)), numbers(match.group(2))
    values = numbers(match.group(3).replace("\\", " "))
    if len(values) != len(slews) * len(loads):
        raise KitTableError(f"table {name} of {CELL} holds {len(values)} values, not "
                            f"{len(slews)} x {len(loads)}")
    return slews, loads, values


def liberty_number(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    if not match:
        raise KitTableError(f"{name} not found in {LIBERTY}")
    return float(match.group(1))


def cell_widths(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise KitTableError(f"subcircuit {cell} not found in {CELLS}")
    widths = {}
    for kind in ("nmos", "pmos"):
        device = re.search(rf"sg13_lv_{kind} w=([0-9.]+)(u|n)", match.group(0))
        if not device:
            raise KitTableError(f"no sg13_lv_{kind} in {cell} of {CELLS}")
        widths[kind] = float(device.group(1)) * (1.0 if device.group(2) == "u" else 1e-3)
    return widths


# ---------------------------------------------------------------- magic and rules

def extraction_caps(text):
    """Nominal metal2 to substrate, the first style of the extraction deck."""
    area = re.search(r"^\s*defaultareacap\s+allm2\s+metal2\s+([0-9.]+)", text, re.M)
    perimeter = re.search(r"^\s*defaultperimeter\s+allm2\s+metal2\s+([0-9.]+)", text, re.M)
    if not area or not perimeter:
        raise KitTableError(f"metal2 capacitance not found in {EXTRACTION}")
    return float(area.group(1)), float(perimeter.group(1))


def rules(text):
    try:
        values = json.loads(text)["techParams"]
        return {name: float(values[name]) for name in ("Mn_a", "Gat_a", "Cnt_a", "Cnt_f")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise KitTableError(f"rule values unreadable in {RULES}: {error}") from None


# ---------------------------------------------------------------- toml

def row(values, digits):
    return ", ".join(f"{value:.{digits}f}".rstrip("0").rstrip(".") for value in values)


def tables(kit):
    mismatch = read(kit, MISMATCH)
    liberty = read(kit, LIBERTY)
    body = liberty_cell(liberty, CELL)
    widths = cell_widths(read(kit, CELLS), CELL)
    area, perimeter = extraction_caps(read(kit, EXTRACTION))
    values = rules(read(kit, RULES))
    pin = re.search(r"pin \(A\) \{.*?\bcapacitance : ([0-9.eE+-]+);", body, re.S)
    if not pin:
        raise KitTableError(f"input capacitance of {CELL} not found in {LIBERTY}")

    lines = [BEGIN, "",
             "[kit_mismatch]",
             'source = "sg13g2_moslv_mismatch.lib, as used by cornerMOSlv.lib, section mos_tt_mismatch"',
             f"nmos_vt_mv_um = {parameter(mismatch, 'sg13g2_lv_nmos_delvto_mm', MISMATCH) * 1e3:g}",
             f"pmos_vt_mv_um = {parameter(mismatch, 'sg13g2_lv_pmos_delvto_mm', MISMATCH) * 1e3:g}",
             "",
             "# delays from 50 % to 50 %, transitions from 20 % to 80 %, one row per input slew",
             "[kit_inverter]",
             f'source = "sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell.spice, cell {CELL}"',
             f'cell = "{CELL}"',
             f"nmos_width_um = {widths['nmos']:g}",
             f"pmos_width_um = {widths['pmos']:g}",
             f"input_ff = {float(pin.group(1)) * 1e3:g}",
             f"slew_low_pct = {liberty_number(liberty, 'slew_lower_threshold_pct_rise'):g}",
             f"slew_high_pct = {liberty_number(liberty, 'slew_upper_threshold_pct_rise'):g}"]
    index = None
    for name in TABLES:
        slews, loads, data = liberty_table(body, name)
        if index is None:
            index = (slews, loads)
            lines.append(f"input_slew_ps = [{row([slew * 1e3 for slew in slews], 1)}]")
            lines.append(f"load_ff = [{row([load * 1e3 for load in loads], 1)}]")
        elif (slews, loads) != index:
            raise KitTableError(f"table {name} of {CELL} has other indices than {TABLES[0]}")
        lines.append(f"{name}_ps = [")
        for start in range(0, len(data), len(loads)):
            lines.append(f"    {row([value * 1e3 for value in data[start:start + len(loads)]], 4)},")
        lines.append("]")
    lines += ["",
              "[kit_wire]",
              'source = "ihp-sg13g2-extract.tech, nominal metal2 to substrate, and sg13g2_tech.json"',
              f"metal2_area_af_um2 = {area:g}",
              f"metal2_perimeter_af_um = {perimeter:g}",
              f"metal2_width_um = {values['Mn_a']:g}",
              f"gate_um = {values['Gat_a']:g}",
              f"contact_um = {values['Cnt_a']:g}",
              f"contact_gate_um = {values['Cnt_f']:g}",
              "", END]
    return "\n".join(lines) + "\n"


def block(text):
    """The kit tables as they stand in a measured.toml."""
    if BEGIN not in text or END not in text:
        raise KitTableError("measured.toml holds no kit tables")
    start = text.index(BEGIN)
    return text[start:text.index(END, start) + len(END)] + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatap.tdc.kit_tables")
    parser.add_argument("--kit", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NAME))
    parser.add_argument("--write", help="replace the kit tables of this measured.toml")
    options = parser.parse_args(argv)
    try:
        text = tables(Path(options.kit))
        if options.write:
            path = Path(options.write)
            old = path.read_text()
            path.write_text(old.replace(block(old), text))
        else:
            print(text, end="")
    except KitTableError as error:
        print(f"kit_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
