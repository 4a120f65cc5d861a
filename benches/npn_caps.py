#!/usr/bin/env python3
# ============================================================================
# npn_caps.py : collector wiring summed from the extracted netlist
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

CELL = "npn_pair_4"
NETS = ("CA", "CB")
FIGURES = {"CA": "wiring_a_ff", "CB": "wiring_b_ff"}

# summed wiring against the bench's wiring share
TOLERANCE = 0.02

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class CapsError(ValueError):
    pass


# ---------------------------------------------------------------- netlist

def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CapsError(f"capacitance '{text}' cannot be read")
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def subckt(text, cell):
    """Port names and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            ports, body = [port.upper() for port in fields[2:] if "=" not in port], []
        elif keyword.startswith(".ends") and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    raise CapsError(f"netlist holds no complete subcircuit {cell}")


def owner(node, nets):
    """The net a node belongs to, its RC pieces (NET__n) included, or None."""
    node = node.upper()
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def summed(text, cell=CELL, nets=NETS):
    """Capacitance on each net to everything else, in fF."""
    ports, body = subckt(text, cell)
    nets = tuple(net.upper() for net in nets)
    for net in nets:
        if net not in ports:
            raise CapsError(f"subcircuit {cell} has no port {net}")
    totals = dict.fromkeys(nets, 0.0)
    for line in body:
        fields = line.split()
        if fields[0].startswith("*") or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise CapsError(f"capacitor line cannot be read: {line.strip()}")
        _, first, second, value = fields
        capacitance = farads(value)
        if capacitance < 0:
            raise CapsError(f"capacitor line has a negative value: {line.strip()}")
        ends = {owner(first, nets), owner(second, nets)}
        # a capacitor between two pieces of one net charges nothing
        if len(ends) == 1:
            continue
        for net in ends - {None}:
            totals[net] += capacitance * 1e15
    for net, total in totals.items():
        if total <= 0:
            raise CapsError(f"no capacitor of {cell} touches {net}")
    return totals


# ---------------------------------------------------------------- bench log

def read_figures(text):
    """The bench's wiring figures; each must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES.values():
            continue
        name, value = match.groups()
        if name in found:
            raise CapsError(f"figure {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CapsError(f"figure {name} = '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise CapsError(f"figure {name} = {value} is not finite")
    missing = [name for name in FIGURES.values() if name not in found]
    if missing:
        raise CapsError(f"bench log has no {', '.join(missing)}")
    return found


def compare(figures, totals, tolerance=TOLERANCE):
    """Rows of net, summed, simulated and whether they agree."""
    rows = []
    for net, name in FIGURES.items():
        expected = totals[net]
        simulated = figures[name]
        rows.append((net, expected, simulated, abs(simulated - expected) <= tolerance * expected))
    return rows


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="npn_caps.py")
    parser.add_argument("netlist", help="extracted netlist holding npn_pair_4")
    parser.add_argument("log", help="output of the npn bench")
    arguments = parser.parse_args(argv)
    try:
        netlist, log = Path(arguments.netlist), Path(arguments.log)
        for path in (netlist, log):
            if not path.is_file():
                raise CapsError(f"no file at {path}")
        totals = summed(netlist.read_text())
        rows = compare(read_figures(log.read_text()), totals)
    except CapsError as error:
        print(f"error: {error}")
        return 1

    print(f"{'net':<6}{'summed (fF)':>14}{'bench (fF)':>14}{'difference':>12}")
    for net, expected, simulated, agreed in rows:
        print(f"{net:<6}{expected:>14.4f}{simulated:>14.4f}{(simulated / expected - 1) * 100:>11.2f}%"
              + ("" if agreed else "  outside the window"))
    if all(agreed for *_, agreed in rows):
        print(f"wiring agrees within {TOLERANCE:.0%}")
        return 0
    print(f"wiring differs by more than {TOLERANCE:.0%}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
