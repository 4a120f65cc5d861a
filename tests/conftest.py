# ============================================================================
# conftest.py : shared paths and kit guards for the tests
# ============================================================================
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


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
