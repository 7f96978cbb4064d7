# ---------------------------------------------------------------------------
# test_codes_bench.py   the codes bench's write order and refusals
# ---------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from potwell.analysis import codes_check, common

from conftest import project_copy

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True, scope="module")
def register():
    """The register's shared object, which the codes bench loads; a failed build fails the tests."""
    done = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        pytest.fail(f"make rtl failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def codes_at_tt(root, *at):
    """signoff sim of the codes bench at tt on the schematics; its output and the run's log."""
    command = ["signoff", "sim", "signoff/ccia.toml", "codes", "--schematic", "--samples", "0", "--corner", "tt"]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    runs = pathlib.Path(root) / "build" / "signoff" / "ccia.sim.codes" / "spec" / "codes"
    (log,) = runs.glob("tt*/run.log")
    return result, log.read_text()


def test_codes_bench_names_each_gain_by_its_code_in_either_write_order():
    # Code 15 written first and code 0 last: each gain follows its code, so
    # the least step and the span are those of the plain order.
    names = codes_check.GAINS + codes_check.SUMMARY
    plain   = common.read_figures(codes_at_tt(ROOT)[1], names)
    swapped = common.read_figures(codes_at_tt(ROOT, "write0=15", "write15=0")[1], names)
    for name in names:
        assert swapped[name] == pytest.approx(plain[name], abs=1e-3), name


@pytest.mark.parametrize("at, said", [
    ("write3=16",  "Error: codes: write3 = 16 is not a code of 0 to 15"),
    ("write3=-1",  "Error: codes: write3 = -1 is not a code of 0 to 15"),
    ("write3=2.5", "Error: codes: write3 = 2.5 is not a code of 0 to 15"),
    ("write3=2",   "Error: codes: code 2 is written 2 times; the write list holds each of 0 to 15 once"),
])
def test_codes_bench_refuses_a_bad_write_list(at, said):
    result, log = codes_at_tt(ROOT, at)
    assert result.returncode != 0
    assert "step_min_db=" not in result.stdout + result.stderr
    assert said in log


def test_codes_bench_without_the_register_names_its_make_target(tmp_path):
    # a copy of the sources with nothing built, so build/rtl/gain_reg.so is missing
    copy = project_copy(tmp_path, "project")
    result, log = codes_at_tt(copy)
    assert result.returncode != 0
    assert f"Error: codes: no shared object {copy}/build/rtl/gain_reg.so; make rtl builds it" in log
