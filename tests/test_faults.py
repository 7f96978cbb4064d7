# ---------------------------------------------------------------------------
# test_faults.py   fault patches and a dead circuit's start-up figures
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from potwell.analysis import common

from conftest import project_copy

ROOT   = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_copy(tmp_path, patch):
    """A copy of the project with a fault patch applied and its schematics written again."""
    copy = project_copy(tmp_path, "patched")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["make", "cells", f"PYTHON={sys.executable}"], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def figures(folder, bench, corner, names):
    """Figures of one bench run on the schematics at one corner, without samples."""
    run = subprocess.run(["signoff", "sim", "signoff/ccia.toml", bench, "--schematic", "--corner", corner,
                          "--samples", "0", "--out", str(folder / "out")],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    log = folder / "out" / "spec" / bench / corner / "run.log"
    assert log.is_file(), run.stdout + run.stderr
    return common.read_figures(log.read_text(), names)


def test_startup_removed_reads_the_final_value_as_its_distance(tmp_path):
    # With the start-up devices removed the amplifier never leaves the
    # powered-down state, so the distance at the end of the run is the final
    # differential output itself. The second simulation is the gain at code
    # 15 of the ac_codes bench on the clean design, times the bench's 10 mV.
    copy  = patched_copy(tmp_path, "startup_removed.patch")
    cells = (copy / "cells" / "bias_gen.spice").read_text()
    assert "XMS " not in cells and "XMK " not in cells
    dead  = figures(copy, "startup", "tt", ["t_settle_us", "error_end_pct", "error_end_mv"])
    assert dead["t_settle_us"] == pytest.approx(119.0, abs=0.2)
    assert dead["error_end_pct"] == pytest.approx(100.0, abs=2.0)

    clean = figures(project_copy(tmp_path, "clean"), "ac_codes", "tt", ["gain_db_code15"])
    final = 10.0 * 10 ** (clean["gain_db_code15"] / 20)
    assert dead["error_end_mv"] == pytest.approx(final, rel=0.05)


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_every_fault_patch_applies_to_the_sources_as_they_stand(patch):
    # a patch whose context no longer matches would leave its fault unplanted
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
