# ============================================================================
# tech.py : kit layers and rule values from the PDK's files
# ============================================================================
import json
import os
import re
from pathlib import Path

KITS = {
    "ihp-sg13g2": {
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules":  "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "klayout": "libs.tech/klayout",
        "technology": "sg13g2",
        "library": "SG13_dev",
    },
}


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


class Tech:
    """Layer numbers and rule values of one kit, read from its own files."""

    def __init__(self, kit="ihp-sg13g2", root=None):
        if kit not in KITS:
            raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})")
        self.kit = kit
        self.files = KITS[kit]
        self.root = Path(root) if root else pdk_root() / kit
        self.layers = self._read_layers(self.root / self.files["layers"])
        self.rules = self._read_rules(self.root / self.files["rules"])
        self.grid = self.rules["grid"]

    # ---------------------------------------------------------------- readers

    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise KitError(f"layer properties not found: {path}")
        text = path.read_text()
        pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
        if not pairs:
            raise KitError(f"no layers could be read from {path}")
        return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}

    @staticmethod
    def _read_rules(path):
        if not path.is_file():
            raise KitError(f"technology parameters not found: {path}")
        try:
            rules = json.loads(path.read_text())["techParams"]
        except (json.JSONDecodeError, KeyError) as error:
            raise KitError(f"technology parameters unreadable in {path}: {error}") from None
        return rules

    # ---------------------------------------------------------------- lookup

    def layer(self, name):
        """Layer and datatype of 'Metal1' (drawing) or 'Metal1.pin'."""
        key = name if "." in name else name + ".drawing"
        if key not in self.layers:
            raise KitError(f"kit {self.kit} has no layer {key}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.kit} has no rule value {name}")
        return float(self.rules[name])

    def microns(self, name):
        """A PCell limit written with its unit, such as '0.15u'."""
        text = str(self.rules.get(name, ""))
        scale = {"u": 1.0, "n": 1e-3}.get(text[-1:])
        try:
            return round(float(text[:-1]) * scale, 6)
        except (TypeError, ValueError):
            raise KitError(f"kit {self.kit} has no length {name} (read '{text}')") from None

    def snap(self, value):
        """Round a length in um up to the manufacturing grid."""
        steps = -(-round(value / self.grid, 6) // 1)
        return round(steps * self.grid, 4)
