#!/usr/bin/env python3
# ============================================================================
# mirror_hand.py : square-law hand check of the mirror bench
# ============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap import sim  # noqa: E402
from jiatap.primitives.mirror import params_from  # noqa: E402

# hand ratio against the simulated one
TOLERANCE = 0.25
FIGURES = ("ratio", "drain_in_v", "drain_out_v", "source_v")


class HandError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """Square law with channel-length modulation for one unit transistor."""
    threshold: float     # V
    gain: float          # A/V2, so that I = gain (Vgs - Vt)^2 (1 + lambda Vds)
    modulation: float    # 1/V


# One nmos unit of the mirror cells (2 fingers of 1 um at L = 2 um), fitted
# by 'mirror_hand.py fit' on the kit's tt model at 27 C (run mirror-unit-20261223).
NMOS_UNIT = Unit(threshold=0.2055, gain=1.148e-4, modulation=0.3599)


# ---------------------------------------------------------------- hand calculation

def current(unit, count, gate_source, drain_source):
    overdrive = gate_source - unit.threshold
    if overdrive <= 0:
        raise HandError(f"gate-source voltage {gate_source:.4f} V is under the threshold "
                        f"{unit.threshold:.4f} V, so the square law does not hold")
    return count * unit.gain * overdrive ** 2 * (1 + unit.modulation * drain_source)


def ratio(unit, count_in, count_out, drain_in, drain_out, source):
    """I_out / I_in of a diode on IN and an output on OUT sharing gate and source."""
    if count_in < 1 or count_out < 1:
        raise HandError(f"unit counts {count_in} and {count_out} must be at least 1")
    gate = drain_in
    return (current(unit, count_out, gate - source, drain_out - source)
            / current(unit, count_in, gate - source, drain_in - source))


def counts(cell):
    """Units of the diode and of the output, from the generator's weights."""
    params = params_from(cell)
    if len(params.outputs) != 1:
        raise HandError(f"cell {cell} has {len(params.outputs)} outputs; the hand check takes one")
    return 2 * params.reference, 2 * params.outputs[0]


# ---------------------------------------------------------------- bench log

def read_figures(text):
    """The bench's 'name = value' lines; every figure of the hand check must be there once."""
    try:
        return sim.parse_figures(text, FIGURES, "the bench log")
    except sim.SimError as error:
        raise HandError(str(error)) from None


def compare(figures, unit=NMOS_UNIT, cell="mirror_1x4"):
    """Hand ratio from the printed voltages against the simulated ratio."""
    count_in, count_out = counts(cell)
    hand = ratio(unit, count_in, count_out, figures["drain_in_v"], figures["drain_out_v"],
                 figures["source_v"])
    simulated = figures["ratio"]
    if simulated <= 0:
        return hand, simulated, False
    return hand, simulated, abs(hand / simulated - 1) <= TOLERANCE


# ---------------------------------------------------------------- unit fit

SWEEP = """* one nmos unit of the mirror, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 0.4
Vd d 0 0.4
XM d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}
.control
set num_threads=1
foreach vgs 0.36 0.38 0.40 0.42 0.44
  alter vg = $vgs
  alter vd = $vgs
  op
  echo "diode $vgs $&i(vd)"
end
alter vg = 0.40
foreach vds 0.30 0.50
  alter vd = $vds
  op
  echo "output $vds $&i(vd)"
end
.endc
.end
"""


def fit(points, output):
    """Threshold and gain from the diode points, modulation from two drain voltages."""
    (vds_low, low), (vds_high, high) = output
    modulation = (high / low - 1) / (vds_high - vds_low * high / low)
    xs = [vgs for vgs, _ in points]
    ys = [math.sqrt(abs(amps) / (1 + modulation * vgs)) for vgs, amps in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    threshold = mean_x - mean_y / slope
    return Unit(round(threshold, 4), float(f"{slope ** 2:.4g}"), round(modulation, 4))


def sweep(cell="mirror_1x4"):
    params = params_from(cell)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HandError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
        deck = SWEEP.format(width=params.finger_width * params.fingers, length=params.length,
                            fingers=params.fingers)
        (Path(folder) / "unit.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", HOME=folder)
        result = subprocess.run([ngspice, "-b", "unit.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=120)
    diode = [(float(a), -float(b)) for a, b in re.findall(r"^diode (\S+) (\S+)$", result.stdout, re.M)]
    output = [(float(a), -float(b)) for a, b in re.findall(r"^output (\S+) (\S+)$", result.stdout, re.M)]
    if result.returncode != 0 or len(diode) != 5 or len(output) != 2:
        raise HandError(f"unit sweep failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return fit(diode, output)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/mirror_hand.py")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="compare a mirror bench log with the hand ratio")
    check.add_argument("log")
    commands.add_parser("fit", help="fit the unit's square law on the kit's tt model")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "fit":
            unit = sweep()
            print(f"threshold = {unit.threshold}\ngain = {unit.gain}\nmodulation = {unit.modulation}")
            return 0
        path = Path(arguments.log)
        if not path.is_file():
            raise HandError(f"no bench log at {path}")
        hand, simulated, agreed = compare(read_figures(path.read_text()))
    except HandError as error:
        print(f"error: {error}")
        return 1
    print(f"hand_ratio = {hand:.4f}")
    print(f"simulated_ratio = {simulated:.4f}")
    print(f"hand check {'agrees' if agreed else 'disagrees'} within {TOLERANCE:.0%}")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
