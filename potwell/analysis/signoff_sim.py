# ---------------------------------------------------------------------------
# signoff_sim.py   one `signoff sim` run of a bench, for the project's studies
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

from potwell.analysis import common

# A guard against a hung run; each study's runs take seconds to a minute.
TIMEOUT = 600


def run(bench, out, error, config=None, schematic=True, corner=None, samples=None, at=None, jobs=None,
        timeout=TIMEOUT):
    """One signoff sim run of a bench, or of a list of benches, into the folder out.

    Returns its standard output, its exit code (0, or 1 for a missed row or
    a failed run, which the caller tells apart), the command as shown, the
    folder and its last line. Any other exit, a time-out or a missing tool
    raises error.
    """
    if shutil.which("signoff") is None:
        raise error("signoff not found on PATH")
    benches = [bench] if isinstance(bench, str) else list(bench)
    command = ["signoff", "sim", str(common.CONFIG if config is None else config)] + benches
    if schematic:
        command.append("--schematic")
    if corner is not None:
        command += ["--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    if at is not None:
        command += ["--at", at]
    if jobs is not None:
        command += ["-j", str(jobs)]
    shown  = " ".join(command)
    folder = pathlib.Path(out).resolve()
    try:
        done = subprocess.run(command + ["--out", str(folder)], cwd=common.ROOT, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{shown}: no answer within {timeout} s") from None
    except OSError as problem:
        raise error(f"{shown}: {problem}") from None
    said = (done.stdout + done.stderr).strip().splitlines()
    last = said[-1] if said else "no output"
    if done.returncode not in (0, 1):
        raise error(f"{shown} exited {done.returncode}: {last}")
    return done.stdout, done.returncode, shown, folder, last


def simulate(bench, out, corner=None, samples=None, at=None, config=None, schematic=True, error=common.StudyError,
             jobs=None):
    """One signoff sim run, on the schematics unless schematic is false; the folder of its runs.

    Exit 1 is a missed row (the stretch row misses) or a failed run; a failed
    run leaves its sample out of values.csv and its figures out of its log,
    which the readers refuse.
    """
    return run(bench, out, error, config, schematic, corner, samples, at, jobs)[3]
