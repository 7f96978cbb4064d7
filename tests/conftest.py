# ---------------------------------------------------------------------------
# conftest.py   fixtures shared by the test modules
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the sources a copy of the project needs to build its cells and run a bench
KEEP = ("potwell", "benches", "cells", "signoff", "Makefile", "pyproject.toml")


def project_copy(tmp_path, name):
    """The project's sources in a folder of their own, with nothing built."""
    copy = tmp_path / name
    copy.mkdir()
    for part in KEEP:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / part)
    return copy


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
