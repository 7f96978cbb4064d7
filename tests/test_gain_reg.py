# ---------------------------------------------------------------------------
# test_gain_reg.py   the gain register under its Icarus testbench
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

ROOT       = pathlib.Path(__file__).resolve().parents[1]
REGISTER   = ROOT / "rtl" / "gain_reg.v"
TESTBENCH  = ROOT / "tests" / "rtl" / "gain_reg_tb.v"
PATCH      = ROOT / "tests" / "faults" / "code_reversed.patch"
SUMMARY    = re.compile(r"^gain_reg_tb: (\d+) checks, (\d+) mismatches$", re.M)

# A guard against a hung simulation; the testbench runs in well under a second.
TIMEOUT = 60


def simulate(register, folder):
    """Compile the register with its testbench and run it; the finished vvp run."""
    image = pathlib.Path(folder) / "gain_reg_tb.vvp"
    built = subprocess.run(["iverilog", "-Wall", "-o", str(image), str(register), str(TESTBENCH)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)


def test_register_passes_its_testbench(tmp_path):
    done = simulate(REGISTER, tmp_path)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "mismatch in" not in said
    summary = SUMMARY.search(done.stdout)
    assert summary, said
    assert int(summary[1]) >= 25 and int(summary[2]) == 0, said


def test_reversed_code_bits_fail_the_testbench(tmp_path):
    # the sign-off fault code_reversed, planted in a copy of the register
    (tmp_path / "rtl").mkdir()
    shutil.copy2(REGISTER, tmp_path / "rtl" / "gain_reg.v")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = simulate(tmp_path / "rtl" / "gain_reg.v", tmp_path)
    assert done.returncode != 0
    assert "mismatch in a code bit alone: CODE = 1000" in done.stdout, done.stdout
