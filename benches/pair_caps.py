#!/usr/bin/env python3
# ============================================================================
# pair_caps.py : drain capacitances summed from the extracted pair
# ============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

CELL = "diffpair_8"
DRAINS = {"DA": "cap_a_ff", "DB": "cap_b_ff"}
FIGURES = tuple(DRAINS.values())

# summed against simulated, each drain
TOLERANCE = 0.05

# bench operating point (V): gates, drains and the source the bench printed
# at tt, 27 C (run pair-20261223)
GATE_V = 0.6
DRAIN_V = 0.6
SOURCE_V = 0.283


class SumError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    """Depletion capacitance C0 (1 + V / Vbi)^-P of one junction part at reverse bias V."""
    zero_bias: float     # F/m2 for the bottom, F/m for a sidewall
    built_in: float      # V
    grading: float

    def at(self, reverse):
        return self.zero_bias * (1 + reverse / self.built_in) ** -self.grading


# Bottom and STI sidewall parts of the sg13_lv_nmos junction at tt, from the
# kit's PSP model card (cjorbot, vbirbot, pbot and cjorsti, vbirsti, psti).
# The gate-edge sidewall is not carried by ad and pd and is counted with the
# device part below.
BOTTOM = Junction(0.97636e-3, 0.70829, 0.31309)
SIDEWALL = Junction(2.5279e-11, 0.79368, 0.27362)

# Drain capacitance of one 2 um x 0.5 um finger that ad and pd do not carry
# (gate overlap and fringe, gate-edge junction, intrinsic charge), per metre of
# finger width at the bench's operating point. Read by 'pair_caps.py fit' on
# the kit's tt model at 27 C (run pair-finger-20261223).
DEVICE_PER_WIDTH = 5.0913e-10


# ---------------------------------------------------------------- netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SumError(f"'{text}' is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES[suffix.lower()] if suffix else float(value)


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    values: dict


@dataclass
class Netlist:
    cell: str
    ports: list
    capacitors: list = field(default_factory=list)      # (name, node, node, farads)
    transistors: list = field(default_factory=list)


def read_netlist(text, cell=CELL):
    """The extracted subcircuit: its capacitors and transistors; any other line is an error."""
    lines = []
    for position, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((position, line))

    found = None
    ended = False
    for where, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        try:
            if head == ".subckt":
                if found is not None:
                    raise SumError("a second .subckt")
                if len(tokens) < 2 or tokens[1] != cell:
                    raise SumError(f"subcircuit is not {cell}")
                found = Netlist(tokens[1], tokens[2:])
            elif head.startswith(".ends"):
                ended = found is not None
            elif head == ".end":
                continue
            elif found is None or ended:
                raise SumError("element outside the subcircuit")
            elif head[0] == "c":
                if len(tokens) != 4:
                    raise SumError("a capacitor needs two nodes and a value")
                found.capacitors.append((tokens[0], tokens[1], tokens[2], number(tokens[3])))
            elif head[0] == "r":
                if len(tokens) != 4:
                    raise SumError("a resistor needs two nodes and a value")
                number(tokens[3])
            elif head[0] == "x":
                found.transistors.append(transistor(tokens))
            else:
                raise SumError("unknown element")
        except SumError as error:
            raise SumError(f"line {where} '{line[:60]}': {error}") from None
    if found is None:
        raise SumError(f"no subcircuit {cell} in the netlist")
    if not ended:
        raise SumError(f"subcircuit {cell} has no .ends")
    return found


def transistor(tokens):
    if len(tokens) < 6 or tokens[5] not in MOS:
        raise SumError(f"only {' and '.join(MOS)} instances with four nodes are read")
    values = {}
    for item in tokens[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise SumError(f"parameter '{item}' has no value")
        values[key.lower()] = number(value)
    missing = [key for key in ("w", "ad", "pd", "as", "ps") if key not in values]
    if missing:
        raise SumError(f"transistor has no {', '.join(missing)}")
    return Transistor(tokens[0], *tokens[1:5], values)


# ---------------------------------------------------------------- sums

@dataclass
class Reading:
    net: str
    wiring: float
    junction: float
    device: float

    @property
    def total(self):
        return self.wiring + self.junction + self.device


def on(net, node):
    """A node of the net: the net itself or one of its pieces (NET__...)."""
    return node == net or node.startswith(net + "__")


def drain(netlist, net, reverse=DRAIN_V):
    """Wiring, ad/pd junction and device part of one drain, every other node held."""
    wiring = 0.0
    touched = False
    for _, first, second, value in netlist.capacitors:
        if on(net, first) != on(net, second):
            wiring += value
            touched = True

    junction = device = 0.0
    for fet in netlist.transistors:
        for node, area, perimeter in ((fet.drain, "ad", "pd"), (fet.source, "as", "ps")):
            if not on(net, node):
                continue
            width = fet.values["w"]
            sidewall = max(fet.values[perimeter] - width, 0.0)
            junction += BOTTOM.at(reverse) * fet.values[area] + SIDEWALL.at(reverse) * sidewall
            device += DEVICE_PER_WIDTH * width
            touched = True
    if not touched:
        raise SumError(f"net {net} has no capacitor and no transistor in the netlist")
    return Reading(net, wiring, junction, device)


def drains(netlist):
    return {net: drain(netlist, net) for net in DRAINS}


# ---------------------------------------------------------------- bench log

def read_figures(text):
    """The bench's two drain figures, each printed once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise SumError(f"figure {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SumError(f"figure {name} = '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise SumError(f"figure {name} = {value} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SumError(f"bench log has no {', '.join(missing)}")
    return found


def compare(readings, figures):
    """Summed against simulated for every drain; both must agree within the tolerance."""
    results = {}
    for net, figure in DRAINS.items():
        summed = readings[net].total * 1e15
        simulated = figures[figure]
        agreed = simulated > 0 and abs(summed / simulated - 1) <= TOLERANCE
        results[net] = (summed, simulated, agreed)
    return results


# ---------------------------------------------------------------- device fit

FINGER = """* one drain finger of the pair at the bench's operating point, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 {gate}
Vs s 0 {source}
Vd d 0 dc {drain} ac 1
XM d g s 0 sg13_lv_nmos w={width}u l={length}u ng=1 ad=0 pd=0 as=0.38p ps=2.38u pre_layout=0
.control
set num_threads=1
ac lin 1 10meg 10meg
let capacitance = -imag(i(vd)) / (2 * pi * 10e6)
echo "finger $&capacitance"
.endc
.end
"""


def fit(width=2.0, length=0.5):
    """Drain capacitance per metre of finger width that ad and pd leave out."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SumError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
        deck = FINGER.format(gate=GATE_V, source=SOURCE_V, drain=DRAIN_V, width=width, length=length)
        (Path(folder) / "finger.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", HOME=folder)
        result = subprocess.run([ngspice, "-b", "finger.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=120)
    found = re.findall(r"^finger (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise SumError(f"finger run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(found[0]) / (width * 1e-6)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/pair_caps.py")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="compare the summed drain capacitances with a bench log")
    check.add_argument("netlist")
    check.add_argument("log")
    commands.add_parser("fit", help="device part of one finger on the kit's tt model")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "fit":
            print(f"device_per_width = {fit():.5g}")
            return 0
        paths = [Path(arguments.netlist), Path(arguments.log)]
        for path in paths:
            if not path.is_file():
                raise SumError(f"no file at {path}")
        readings = drains(read_netlist(paths[0].read_text()))
        results = compare(readings, read_figures(paths[1].read_text()))
    except SumError as error:
        print(f"error: {error}")
        return 1

    print(f"{'drain':<8}{'wiring':>10}{'junction':>10}{'device':>10}{'summed':>10}{'bench':>10}  (fF)")
    for net, (summed, simulated, agreed) in results.items():
        reading = readings[net]
        print(f"{net:<8}{reading.wiring * 1e15:>10.3f}{reading.junction * 1e15:>10.3f}"
              f"{reading.device * 1e15:>10.3f}{summed:>10.3f}{simulated:>10.3f}  "
              f"{'agrees' if agreed else 'disagrees'}")
    agreed = all(result[2] for result in results.values())
    print(f"summed capacitances {'agree' if agreed else 'disagree'} with the bench within {TOLERANCE:.0%}")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
