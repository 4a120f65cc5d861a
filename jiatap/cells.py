# ============================================================================
# cells.py : cell families of the library by name
# ============================================================================
from dataclasses import dataclass
from importlib import import_module

from .pcell import ParameterError


# The estimates live apart from the generators, so that no estimate can
# borrow the drawing arithmetic it is meant to check.
ESTIMATES = "jiatap.checks.estimates"


@dataclass(frozen=True)
class Family:
    """How cells named PREFIX_SIZE are parsed, drawn and estimated."""
    prefix: str
    module: str
    estimate: str
    params: str = "params_from"
    draw: str = "draw"

    def function(self, role):
        module = ESTIMATES if role == "estimate" else self.module
        return getattr(import_module(module), getattr(self, role))


# Longer prefixes first, so ring_psub is not read as a ring of size psub.
FAMILIES = [
    Family("buffer_row", "jiatap.primitives.buffer_row", "buffer_row", draw="buffer_row"),
    Family("ring_nwell", "jiatap.primitives.rings", "ring"),
    Family("ring_psub", "jiatap.primitives.rings", "ring"),
    Family("mirror", "jiatap.primitives.mirror", "mirror"),
    Family("diffpair", "jiatap.primitives.diffpair", "diffpair"),
    Family("npn_pair", "jiatap.primitives.npn_pair", "npn_pair"),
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
