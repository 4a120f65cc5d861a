# ============================================================================
# conftest.py : shared paths and kit guards for the tests
# ============================================================================
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def load_bench(name):
    """A study script of benches/ loaded as a module, with benches/ on the path for its own imports."""
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def tech():
    from jiatap.tech import Tech
    return Tech("ihp-sg13g2", KIT)


def need(tool):
    """A missing tool fails the test instead of skipping it."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def klayout_build(folder, cells, params=""):
    """Run the generators under KLayout with the kit's PCells into folder/gds."""
    klayout = need("klayout")
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), TMPDIR=str(folder))
    command = [klayout, "-zz", "-r", str(ROOT / "jiatap" / "build.py"), "-rd", f"root={ROOT}",
               "-rd", f"out={folder / 'gds'}", "-rd", f"cells={cells}"]
    if params:
        command += ["-rd", f"params={params}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)


def read_cell(folder, name):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def run_deck(tmp_path, bench, *inserts, deck=None):
    """A bench deck with stand-ins after its title line, run by plain ngspice."""
    need("ngspice")
    title, body = (deck or bench.read_text()).split("\n", 1)
    (tmp_path / "run.sp").write_text("\n".join([title, *inserts, body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=dict(os.environ, HOME=str(tmp_path)))
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result
