#!/usr/bin/env python3
# ============================================================================
# taps_post.py : thresholds, LSB, DNL, INL and hold margin of a taps run
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jiatap.tdc import sampler_table, taps  # noqa: E402

FORMATS = {"code": "{:d}", "dnl_tap": "{:d}", "inl_tap": "{:d}", "missing_codes": "{:d}"}


def report(log, corner_name, vdd, samplers):
    corner = taps.table_corner(corner_name)
    if not Path(log).is_file():
        raise taps.TapsError(f"{log} is missing")
    table = sampler_table.read_table(samplers)
    figures = taps.parse(Path(log).read_text(errors="replace"))
    return taps.results(figures, table["corners"][corner], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/taps_post.py")
    parser.add_argument("--log", type=Path, default=None)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--samplers", type=Path, default=sampler_table.TABLE)
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    log = options.log or (Path(folder) / "run.log" if folder else None)
    try:
        if log is None:
            raise taps.TapsError("neither --log nor SIGNOFF_DIR is given")
        vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise taps.TapsError("the supply voltage is not given (SIGNOFF_VDD)")
        found = report(log, options.corner, vdd, options.samplers)
    except (taps.TapsError, sampler_table.TableError, OSError) as error:
        print(f"taps_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {FORMATS.get(name, '{:.4f}').format(value)}")
    print("note: no offset_lsb, because the shortest accepted interval needs the stop flip-flop's own bisection")
    return 0


if __name__ == "__main__":
    sys.exit(main())
