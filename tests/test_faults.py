# ---------------------------------------------------------------------------
# test_faults.py   planted faults that signoff cannot judge, run on a copy
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from potwell.analysis import common

ROOT   = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
KEEP   = ("potwell", "benches", "cells", "signoff", "Makefile", "pyproject.toml")


def project_copy(tmp_path, name):
    """The project's sources in a folder of their own."""
    copy = tmp_path / name
    copy.mkdir()
    for part in KEEP:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / part)
    return copy


def patched_copy(tmp_path, patch):
    """A copy of the project with a fault patch applied and its schematics written again."""
    copy = project_copy(tmp_path, "patched")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["make", "cells", f"PYTHON={sys.executable}"], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def settle(folder, corner):
    run = subprocess.run(["signoff", "sim", "signoff/ccia.toml", "startup", "--schematic", "--corner", corner,
                          "--samples", "0", "--out", str(folder / "out")],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    log = folder / "out" / "spec" / "startup" / corner / "run.log"
    assert log.is_file(), run.stdout + run.stderr
    return common.read_figures(log.read_text(), ["t_settle_us"])["t_settle_us"]


def test_startup_removed_never_settles_and_fails_the_row(tmp_path):
    copy  = patched_copy(tmp_path, "startup_removed.patch")
    cells = (copy / "cells" / "bias_gen.spice").read_text()
    assert "XMS " not in cells and "XMK " not in cells
    # a run that never enters the 1% band reads the 119 µs simulated after the release
    settled = settle(copy, "tt")
    assert settled == pytest.approx(119.0, abs=0.2)
    assert settled > common.row_bound("startup_time", "max")


def test_startup_settles_without_the_fault(tmp_path):
    copy = project_copy(tmp_path, "clean")
    assert settle(copy, "tt") < common.row_bound("startup_time", "max")


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_every_fault_patch_applies_to_the_sources_as_they_stand(patch):
    # a patch whose context no longer matches would leave its fault unplanted
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
