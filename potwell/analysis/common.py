# ---------------------------------------------------------------------------
# common.py   paths, conditions and readers shared by the studies
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

from potwell import tables
from potwell.analysis import ngspice

ROOT   = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ccia.limits.toml"
CONFIG = pathlib.Path("signoff") / "ccia.toml"

# ------------------------------------------------------------- conditions --

VREF = 1.65
ISS  = 1.8e-6     # mid code

# sane ranges of a corner, both ends included
TEMPS    = (-60.0, 150.0)
SUPPLIES = (1.0, 5.0)

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class StudyError(RuntimeError):
    """A run failed, or its figures cannot be read."""


# ----------------------------------------------------------------- corners --

def number(entry, key, low, high, where, error=StudyError):
    """entry[key] as a float within low to high."""
    if key not in entry:
        raise error(f"{where}: missing '{key}'")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: '{key}' must be a number, not {value!r}")
    if not low <= value <= high:
        raise error(f"{where}: '{key}' = {value:g} lies outside {low:g} to {high:g}")
    return float(value)


def corners(path=LIMITS, error=StudyError):
    """Corner name to process, temperature and supply, from the specification."""
    data    = tables.read(path, "specification", error)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise error(f"specification {path} holds no [[corner]]")
    result = {}
    for index, entry in enumerate(entries):
        where = f"specification corner {index + 1}"
        if not isinstance(entry, dict):
            raise error(f"{where}: not a table")
        name, process = entry.get("name"), entry.get("process")
        if not isinstance(name, str) or not name or not isinstance(process, str) or not process:
            raise error(f"{where}: needs a name and a process")
        if name in result:
            raise error(f"{where}: corner {name} repeats")
        temp = number(entry, "temp", *TEMPS, f"specification corner {name}", error)
        vdd  = number(entry, "vdd", *SUPPLIES, f"specification corner {name}", error)
        result[name] = {"process": process, "temp": temp, "vdd": vdd}
    return result


# every corner of the specification with its hv model section
CORNERS = {name: dict(corner, section=ngspice.section(corner["process"])) for name, corner in corners().items()}


# ------------------------------------------------------------------- rows --

def row_bound(name, key, path=LIMITS, error=StudyError, what="the specification"):
    """One numeric key (min, max, samples) of a [[spec]] row."""
    data = tables.read(path, what, error)
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    if name not in rows:
        raise error(f"{what} has no {name} row")
    value = rows[name].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"the {name} row has no numeric {key}")
    return float(value)


# -------------------------------------------------------------------- runs --

def read_figures(text, names, error=StudyError):
    """The named figures printed as 'name = number' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise error(f"figure {name} is printed twice")
        found[name] = ngspice.number(name, value, error)
    missing = [name for name in names if name not in found]
    if missing:
        more = " and more" if len(missing) > 4 else ""
        raise error(f"figure {', '.join(missing[:4])}{more} missing from the ngspice output")
    return found


def run_figures(folder, bench, run, names, error=StudyError):
    """The named figures of one run (a corner, a sample or a point) of a signoff sim run."""
    log = pathlib.Path(folder) / "spec" / bench / run / "run.log"
    if not log.is_file():
        raise error(f"{bench}: no run.log at {run}")
    try:
        return read_figures(log.read_text(), names, error)
    except error as problem:
        raise error(f"{bench} at {run}: {problem}") from None


def corners_of(folder, bench, names, corners=None, suffix="", error=StudyError):
    """The named figures of each corner's run."""
    corners = CORNERS if corners is None else corners
    return {corner: run_figures(folder, bench, corner + suffix, names, error) for corner in corners}


# ------------------------------------------------------------------ checks --

def relative_check(name, value, reference, limit, error=StudyError):
    """A second simulation or estimate held within a relative limit of its reference."""
    if not reference:
        raise error(f"{name}: the reference is zero")
    deviation = (value - reference) / reference
    return {"name": name, "value": value, "reference": reference, "error": deviation, "limit": limit,
            "passed": abs(deviation) <= limit}


def worst_sample(figures, name=None, least=True, error=StudyError):
    """The sample of the least (or greatest) value, figures[sample][name] or, without a
    name, figures[sample]; ties go to the lower sample."""
    if not figures:
        raise error("no sample to judge")
    sign = 1 if least else -1

    def value(sample):
        return figures[sample] if name is None else figures[sample][name]

    return min(figures, key=lambda sample: (sign * value(sample), sample))


# ------------------------------------------------------------------ report --

def commit_of(root=ROOT):
    """The short commit of the worktree, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with changes not yet committed" if dirty.stdout.strip() else "")


def write_report(path, text, program, failures=(), echo=True, passed=None):
    """Writes a report and prints it, then each failure; the exit code."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if echo:
        print(text)
    print(f"wrote {path}")
    for failure in failures:
        print(f"{program}: {failure}", file=sys.stderr)
    if failures:
        return 1
    if passed:
        print(passed)
    return 0
