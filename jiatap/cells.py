# ============================================================================
# cells.py : cell families of the library by name
# ============================================================================
from dataclasses import dataclass
from importlib import import_module

from .pcell import ParameterError


@dataclass(frozen=True)
class Family:
    """How cells named PREFIX_SIZE are parsed, drawn and estimated."""
    prefix: str
    module: str
    params: str = "params_from"
    draw: str = "draw"
    estimate: str = "estimate"

    def function(self, role):
        return getattr(import_module(self.module), getattr(self, role))


# Longer prefixes first, so ring_psub is not read as a ring of size psub.
FAMILIES = [
    Family("buffer_row", "jiatap.primitives.buffer_row", draw="buffer_row"),
    Family("ring_nwell", "jiatap.primitives.rings"),
    Family("ring_psub", "jiatap.primitives.rings"),
    Family("mirror", "jiatap.primitives.mirror"),
    Family("diffpair", "jiatap.primitives.diffpair"),
    Family("npn_pair", "jiatap.primitives.npn_pair"),
]


def family(name):
    for candidate in sorted(FAMILIES, key=lambda entry: -len(entry.prefix)):
        if name.startswith(candidate.prefix + "_"):
            return candidate
    raise ParameterError(f"unknown cell '{name}' (known families: "
                         f"{', '.join(entry.prefix for entry in FAMILIES)})")


def params_from(name, text=""):
    return family(name).function("params")(name, text)


def draw(layout, params, tech, name):
    """The family's generator; returns cell, ports and its details."""
    return family(name).function("draw")(layout, params, tech, name)


def estimate(name, params, tech):
    return family(name).function("estimate")(params, tech)


def rings_of(details):
    """Ring promises that a generator returned, for the ring check."""
    if isinstance(details, dict):
        return list(details.get("rings", []))
    return []
