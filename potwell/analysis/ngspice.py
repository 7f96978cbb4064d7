# ---------------------------------------------------------------------------
# ngspice.py   the kit's files and one ngspice run
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess

import jinja2

KIT     = "ihp-sg13g2"
MODELS  = "libs.tech/ngspice/models/cornerMOShv.lib"
INIT    = "libs.tech/ngspice/.spiceinit"
LOG     = "ngspice.log"

# A guard against a hung run, not a measurement limit: every deck here
# finishes in a few seconds.
TIMEOUT = 120

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice or the kit could not be found, or a run failed."""


# --------------------------------------------------------------------- kit --

def pdk_root(error=SimulationError):
    """The kit's folder under PDK_ROOT, holding the hv models and .spiceinit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    kit = pathlib.Path(root) / KIT
    for part in (MODELS, INIT):
        if not (kit / part).is_file():
            raise error(f"kit file {kit / part} not found")
    return kit


def section(process):
    """The hv corner section of cornerMOShv.lib for a process corner."""
    return f"mos_{process}"


def template(path):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(pathlib.Path(path).read_text())


# ------------------------------------------------------------------ output --

def number(name, text, error=SimulationError):
    """A printed figure as a finite float; error names the figure otherwise."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"figure {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"figure {name} is not finite: {text!r}")
    return value


# --------------------------------------------------------------------- run --

def run(text, folder, deck, kit, label, error=SimulationError, fresh=False, init=None):
    """Writes a deck into its own folder, runs it in batch mode and returns stdout.

    init, where given, is the text of the folder's .spiceinit in place of the
    kit's, and kit may then be None.
    """
    folder = pathlib.Path(folder)
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)

    # ngspice reads .spiceinit from its working folder, and the kit's only with PDK set
    if init is None:
        shutil.copyfile(kit / INIT, folder / ".spiceinit")
    else:
        (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise error("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{label}: ngspice ran longer than {TIMEOUT} s") from None
    log = folder / LOG
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise error(f"{label}: ngspice exited with {result.returncode}, see {log}")

    # a failed alter or analysis leaves ngspice running and its exit code at 0
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR_LINE.match(line):
            raise error(f"{label}: ngspice reported {line.strip()!r}, see {log}")
    return result.stdout
