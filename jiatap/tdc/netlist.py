# ============================================================================
# netlist.py : xschem netlists joined into one bench include
# ============================================================================
import re
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", re.M | re.S | re.I)


class NetlistError(Exception):
    pass


def opened(text, name, path="the netlist"):
    """xschem's netlist of a top cell with its commented subcircuit lines opened."""
    text, heads = re.subn(rf"^\*\*(\.subckt {re.escape(name)} .*(?:\n\*\+.*)*)",
                          lambda match: match.group(1).replace("\n*+", "\n+"), text, flags=re.M)
    text, ends = re.subn(r"^\*\*\.ends$", ".ends", text, flags=re.M)
    if heads != 1 or ends != 1:
        raise NetlistError(f"{path} does not hold exactly one top subcircuit {name}")
    return text


def join(names, folder):
    """Every named cell's subcircuits once; a subcircuit defined twice must read the same."""
    seen = {}
    parts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise NetlistError(f"{path} is missing, run 'make netlists' first")
        text = opened(path.read_text(), name, path)
        for match in SUBCKT.finditer(text):
            cell, body = match.group(1).lower(), match.group(0)
            if cell in seen:
                if seen[cell] != body:
                    raise NetlistError(f"subcircuit {cell} in {path} differs from an earlier netlist's")
                continue
            seen[cell] = body
            parts.append(body)
    if not parts:
        raise NetlistError("no subcircuit found in " + ", ".join(names))
    return "\n\n".join(parts) + "\n"


def write(names, folder, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(join(names, folder))
    return target
