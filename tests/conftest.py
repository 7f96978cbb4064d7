# ---------------------------------------------------------------------------
# conftest.py   fixtures shared by the test modules
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil

import pytest


@pytest.fixture
def kit_klayout():
    """KLayout on the PATH and the kit's klayout folder; a missing one fails the test."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on the PATH, so no layout can be built")
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not folder.is_dir():
        pytest.fail(f"no kit klayout folder at {folder}: set PDK_ROOT")
    return klayout, folder
