import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def built_gds():
    """The layouts that make writes; the test fails, never passes, when they are absent."""
    from taucap.cells import CELLS
    paths = [ROOT / "build" / "gds" / f"{name}.gds" for name in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"run make first, missing: {' '.join(missing)}")
    return paths


@pytest.fixture
def patched_copy():
    """Copies the package into a folder, with a fault patch from tests/faults applied when named."""
    def make(out, patch=None):
        copy = out / "source"
        shutil.copytree(ROOT / "taucap", copy / "taucap", ignore=shutil.ignore_patterns("__pycache__"))
        if patch is not None:
            subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                           check=True, capture_output=True)
        return copy
    return make
