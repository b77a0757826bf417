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
