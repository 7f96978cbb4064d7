# ---------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing on flattened cells
# ---------------------------------------------------------------------------

# LU.b follows the kit's derivations: N+ area is Activ under neither pSD nor
# the nSD block, outside NWell, and a substrate tie is Activ over pSD outside
# NWell that holds a contact. The largest distance from any point of N+ to
# the nearest tie is found by growing the ties with a many-sided disc and
# halving the interval until the N+ area is covered, so corners are measured
# Euclidean. The kit's own deck only flags N+ areas that no grown tie touches.
#
# The wide-metal rules follow the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR:
# a line is wide where it survives sizing down and up by half the width, and
# a spacing counts where a wide line's edge faces other metal over a parallel
# run above the rule's run. M1.e is held at every run, which is stricter than
# the kit's deck (a run above 1 um) and is how the project states the rule. Notches inside one polygon count as well, which
# the kit's two-layer check does not see.

import argparse
import math
import pathlib
import sys

import klayout.db as db

from potwell.primitives.kit import LAYERS

from potwell import sizing
from potwell.checks import gds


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

def disc(radius):
    """A polygon inscribed in a circle of radius (dbu) about the origin."""
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC)),
                        round(radius * math.sin(2 * math.pi * k / DISC))) for k in range(DISC)]
    return db.Polygon(corners)


def grown(ties, radius):
    """The ties grown by radius (dbu): each edge swept sideways, a disc on each vertex.

    This is the Minkowski sum with the disc, built by hand because the
    library's own sum slows with the square of the disc's sides.
    """
    circle = disc(radius)
    region = db.Region()
    region += ties
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            nx, ny = round(-edge.dy() * radius / length), round(edge.dx() * radius / length)
            region.insert(db.Polygon([db.Point(edge.p1.x + nx, edge.p1.y + ny), db.Point(edge.p2.x + nx, edge.p2.y + ny),
                                      db.Point(edge.p2.x - nx, edge.p2.y - ny), db.Point(edge.p1.x - nx, edge.p1.y - ny)]))
            region.insert(circle.moved(edge.p1.x, edge.p1.y))
    return region.merged()


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - grown(ties, radius)


def largest_distance(nplus, ties):
    """Smallest radius in dbu whose grown ties cover nplus, and what lies just beyond."""
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    if uncovered(nplus, ties, low).is_empty():
        return 0, db.Region()
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, low)


def latch_up(layout, cell):
    activ, psd, nwell = flat(layout, cell, "Activ"), flat(layout, cell, "pSD"), flat(layout, cell, "NWell")
    nplus = ((activ - (psd + flat(layout, cell, "nSD.block"))) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(flat(layout, cell, "Cont"))
    if nplus.is_empty():
        return Figure("LU.b", True, "no N+ area outside an n-well")
    if ties.is_empty():
        return Figure("LU.b", False, "N+ area outside an n-well but no substrate tie with a contact")
    radius, beyond = largest_distance(nplus, ties)
    distance = radius * layout.dbu
    where = point(layout, next(iter(beyond.each())).bbox()) if not beyond.is_empty() else None
    passed = distance <= LU_B + 1e-9
    text = (f"largest distance from N+ to a substrate tie {distance:.3f} um"
            + (f" at {at(where)}" if where else "") + f", limit {LU_B:g} um")
    return Figure("LU.b", passed, text, distance, where)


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


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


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

def main(argv=None):
    parser = argparse.ArgumentParser(prog="potwell.checks.rules", description="LU.b and wide-metal spacing")
    parser.add_argument("--gds", required=True, help="folder holding {cell}.gds")
    parser.add_argument("--cells", help="comma-separated cells, default every cell of the sizing file")
    parser.add_argument("--sizing", default=str(sizing.SIZING), help="sizing file")
    args = parser.parse_args(argv)

    if args.cells is None:
        try:
            names = list(sizing.load(args.sizing))
        except sizing.SizingError as error:
            print(f"rules: {error}")
            return 1
    else:
        names = [name for name in args.cells.split(",") if name]
    if not names:
        print("rules: no cells to check")
        return 1

    failed = 0
    for name in names:
        try:
            figures = check_cell(pathlib.Path(args.gds) / f"{name}.gds", name)
        except RuleError as error:
            print(f"LU.b and wide-metal rules: {name}: {error}")
            failed += 1
            continue
        for figure in figures:
            if figure.passed:
                print(f"{name}: {figure.rule} pass, {figure.text}")
            else:
                print(f"{figure.rule}: {name}: {figure.text}")
                failed += 1
    if failed:
        print(f"rules: {plural(failed, 'failure')} in {plural(len(names), 'cell')}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
