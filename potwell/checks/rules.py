# ---------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing on flattened cells
# ---------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db

from potwell.checks import distance, gds
from potwell.checks.gds import plural
from potwell.primitives.kit import LAYERS

LU_B      = 20.0   # um, N+ to the nearest substrate tie
DISC      = 720    # sides of the disc; its inscribed error is r * 1e-5
REQUIRED  = ("Activ", "Metal1")

# rule, layer, least spacing, wider than, parallel run above, search reach (um)
SPACING = [
    ("M1.e",   "Metal1",    0.22,  0.30,  0.0,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0,  10.0,  1.0),
    ("M2.e",   "Metal2",    0.24,  0.39,  1.0,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.0,  10.0,  1.0),
    ("M3.e",   "Metal3",    0.24,  0.39,  1.0,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.0,  10.0,  1.0),
    ("M4.e",   "Metal4",    0.24,  0.39,  1.0,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.0,  10.0,  1.0),
    ("M5.e",   "Metal5",    0.24,  0.39,  1.0,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.0,  10.0,  1.0),
    ("TM2.bR", "TopMetal2", 5.00,  5.0,  50.0,  5.0),
]


class RuleError(Exception):
    """The rules cannot run on a cell: a missing or garbled input."""


# ----------------------------------------------------------------- reading --

def read(path, name):
    """The layout in path and its top cell called name."""
    return gds.read(path, name, RuleError)


def flat(layout, cell, key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Figure:
    """One rule's result on one cell: its value in um, where, and the verdict."""

    def __init__(self, rule, passed, text, value=None, where=None, extra=None):
        self.rule, self.passed, self.text = rule, passed, text
        self.value, self.where, self.extra = value, where, extra


def point(layout, box):
    centre = box.center()
    return (centre.x * layout.dbu, centre.y * layout.dbu)


def at(where):
    return f"({where[0]:.3f}, {where[1]:.3f})"


# -------------------------------------------------------------------- LU.b --

def latch_up(layout, cell):
    activ, psd, nwell = flat(layout, cell, "Activ"), flat(layout, cell, "pSD"), flat(layout, cell, "NWell")
    nplus = ((activ - (psd + flat(layout, cell, "nSD.block"))) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(flat(layout, cell, "Cont"))
    if nplus.is_empty():
        return Figure("LU.b", True, "no N+ area outside an n-well")
    if ties.is_empty():
        return Figure("LU.b", False, "N+ area outside an n-well but no substrate tie with a contact")
    radius, beyond = distance.largest_distance(nplus, ties, DISC)
    largest = radius * layout.dbu
    where = point(layout, next(iter(beyond.each())).bbox()) if not beyond.is_empty() else None
    passed = largest <= LU_B + 1e-9
    text = (f"largest distance from N+ to a substrate tie {largest:.3f} um"
            + (f" at {at(where)}" if where else "") + f", limit {LU_B:g} um")
    return Figure("LU.b", passed, text, largest, where)


# --------------------------------------------------------- wide-metal space --

def facing(layout, metal, width, run, reach):
    """(spacing, run, where) of every gap beside a wide line, all in um."""
    dbu = layout.dbu
    half = int(round(width / dbu / 2))
    run_dbu = int(round(run / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    boundary = wide.edges()
    search = int(round(reach / dbu))
    pairs = metal.space_check(search, False, db.Region.Projection, None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        parts = [part.length() for edge in (pair.first, pair.second) for part in (db.Edges([edge]) & boundary).each()]
        if parts and max(parts) > run_dbu:
            found.append((pair.distance() * dbu, max(parts) * dbu, point(layout, pair.bbox())))
    return found


def wide_spacing(layout, cell, rule, layer, limit, width, run, reach):
    found = facing(layout, flat(layout, cell, layer), width, run, limit + reach)
    beside = f"beside {layer} wider than {width:g} um " + (f"over a run above {run:g} um" if run > 0 else "at any run")
    if found is None:
        return Figure(rule, True, f"no {layer} line wider than {width:g} um")
    if not found:
        return Figure(rule, True, f"no spacing under {limit + reach:g} um {beside}")
    spacing, length, where = min(found, key=lambda item: (item[0], -item[1], item[2]))
    count = sum(1 for item in found if item[0] < limit - 1e-9)
    text = (f"smallest spacing {spacing:.3f} um {beside} (run {length:.3f} um at {at(where)}),"
            f" limit {limit:g} um")
    if count:
        text += f", {plural(count, 'gap')} under the limit"
    return Figure(rule, count == 0, text, spacing, where, length)


# ------------------------------------------------------------------- check --

def check_cell(path, name):
    """Every rule's Figure for the top cell name of the layout in path."""
    layout, cell = read(path, name)
    for key in REQUIRED:
        if flat(layout, cell, key).is_empty():
            raise RuleError(f"{name} holds no {key} ({LAYERS[key][0]}/{LAYERS[key][1]}), so no rule can be measured")
    figures = [latch_up(layout, cell)]
    for rule, layer, limit, width, run, reach in SPACING:
        figures.append(wide_spacing(layout, cell, rule, layer, limit, width, run, reach))
    return figures


# --------------------------------------------------------------------- cli --

def lines(folder, name, spec):
    """The printed lines of one cell, as (text, failed); spec is not needed."""
    found = []
    for figure in check_cell(pathlib.Path(folder) / f"{name}.gds", name):
        if figure.passed:
            found.append((f"{name}: {figure.rule} pass, {figure.text}", False))
        else:
            found.append((f"{figure.rule}: {name}: {figure.text}", True))
    return found


def main(argv=None):
    return gds.command(argv, "rules", "LU.b and wide-metal spacing", lines, RuleError, declared=False)


if __name__ == "__main__":
    sys.exit(main())
