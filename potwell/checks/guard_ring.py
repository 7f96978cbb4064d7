# ---------------------------------------------------------------------------
# guard_ring.py   own guard rings of every listed cell
# ---------------------------------------------------------------------------

# Each project cell in a listed cell's hierarchy is checked on its own
# shapes: those it holds and those of the kit PCells it places directly, but
# never those of its project sub-cells. Gates (GatPoly over Activ) count
# from the whole hierarchy below the cell.
#
# A ring is a merged polygon with a hole, drawn in Activ with its implant:
# ptap is Activ over pSD outside every n-well below the cell, ntap is Activ
# without pSD inside one own n-well. Bare diffusion ties nothing, so a ring
# counts only where it carries at least one contact under Metal1. How far a
# ring reaches from its contacts (LU.d, LU.d1) is left to the kit's deck.
#
# A cell that declares ptap needs a closed ptap ring of its own whose holes
# hold every gate of its hierarchy. Every own n-well needs a closed ntap ring
# inside it whose holes hold every gate in that well. A cell that declares
# ntap must draw at least one own n-well, and a ring that is drawn but not
# declared fails. A project sub-cell that is no group of the sizing file has
# no declaration, so it needs a ptap ring only when it holds gates.

import argparse
import pathlib
import re
import sys

import klayout.db as db

from potwell import sizing
from potwell.checks import gds
from potwell.primitives.kit import LAYERS

KIT_CELL = re.compile(r"(nmosHV|pmosHV|ptap1|ntap1|via_stack)(\$\d+)?")



class RingError(Exception):
    """The check cannot run on a cell: a missing or garbled input."""


# ----------------------------------------------------------------- reading --

def read(path, name):
    """The layout in path and its top cell called name."""
    return gds.read(path, name, RingError)


def is_kit(cell):
    return KIT_CELL.fullmatch(cell.name) is not None


def project_cells(layout, top):
    """The top cell and every project cell below it, top first."""
    found, queue = [], [top]
    while queue:
        cell = queue.pop(0)
        if any(seen.cell_index() == cell.cell_index() for seen in found):
            continue
        found.append(cell)
        for index in sorted(cell.each_child_cell()):
            child = layout.cell(index)
            if not is_kit(child):
                queue.append(child)
    return found


class Shapes:
    """A project cell's regions, own or over its whole hierarchy."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def _index(self, key):
        return self.layout.find_layer(*LAYERS[key])

    def whole(self, key):
        index = self._index(key)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def own(self, key):
        index = self._index(key)
        region = db.Region()
        if index is None:
            return region
        region.insert(self.cell.shapes(index))
        for instance in self.cell.each_inst():
            child = self.layout.cell(instance.cell_index)
            if not is_kit(child):
                continue
            shapes = db.Region(child.begin_shapes_rec(index))
            for trans in instance.cell_inst.each_cplx_trans():
                region.insert(shapes.transformed(trans))
        return region.merged()


# ------------------------------------------------------------------- rings --

class Ring:
    """One closed loop of a tap: the area it encloses and whether it is tied."""

    def __init__(self, polygon, tied):
        self.tied = tied
        self.inside = db.Region()
        for hole in range(polygon.holes()):
            self.inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))


def rings(tap, contacts, metal1):
    found = []
    for polygon in tap.merged().each():
        if polygon.holes() == 0:
            continue
        tied = not (db.Region(polygon) & contacts & metal1).is_empty()
        found.append(Ring(polygon, tied))
    return found


def outside(gates, loops):
    """Gates not wholly inside the holes of the tied loops."""
    inside = db.Region()
    for ring in loops:
        if ring.tied:
            inside += ring.inside
    return gates.not_inside(inside.merged())


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


# ------------------------------------------------------------------- check --

def check_cell(layout, cell, declared):
    """Problems and a summary for one project cell; declared is None when undeclared."""
    shapes = Shapes(layout, cell)
    gates = (shapes.whole("GatPoly") & shapes.whole("Activ")).merged()
    contacts, metal1 = shapes.own("Cont"), shapes.own("Metal1")
    activ, psd = shapes.own("Activ"), shapes.own("pSD")
    problems, summary = [], []

    # ptap ring
    loops = rings((activ & psd) - shapes.whole("NWell"), contacts, metal1)
    needs = "ptap" in declared if declared is not None else not gates.is_empty()
    if needs:
        if not loops:
            problems.append("no closed ptap ring of its own")
        elif not any(ring.tied for ring in loops):
            problems.append("its own ptap ring carries no contact under Metal1")
        else:
            stray = outside(gates, loops).count()
            if stray:
                problems.append(f"{stray} of {plural(gates.count(), 'gate')} lie outside its own ptap ring")
            summary.append(f"ptap ring around {plural(gates.count(), 'gate')}")
    elif loops and declared is not None:
        problems.append("draws a ptap ring that is not declared")
    elif loops:
        summary.append("ptap ring around no gate")

    # ntap ring in each own n-well
    wells = list(shapes.own("NWell").each())
    ringed = 0
    for well in wells:
        where = place(layout, well.bbox())
        region = db.Region(well)
        loops = rings((activ - psd) & region, contacts, metal1)
        inner = gates.interacting(region)
        if not loops:
            problems.append(f"the n-well at {where} has no closed ntap ring of its own")
            continue
        ringed += 1
        if not any(ring.tied for ring in loops):
            problems.append(f"the ntap ring in the n-well at {where} carries no contact under Metal1")
            continue
        stray = outside(inner, loops).count()
        if stray:
            problems.append(f"{stray} of {plural(inner.count(), 'gate')} in the n-well at {where} lie outside its ntap ring")
    if declared is not None:
        if "ntap" in declared and not wells:
            problems.append("declares an ntap ring but draws no n-well of its own")
        if "ntap" not in declared and ringed:
            problems.append("draws an ntap ring that is not declared")
    if wells:
        summary.append(f"ntap ring in {plural(len(wells), 'n-well')}")
    if not summary:
        summary.append("no gates and no rings")
    return problems, ", ".join(summary)


def check_listed(folder, name, spec):
    """(where, problems, summary) for each project cell of one listed cell."""
    layout, top = read(pathlib.Path(folder) / f"{name}.gds", name)
    groups = {group["name"]: group["rings"] for group in spec.get("groups", [])}
    results = []
    for cell in project_cells(layout, top):
        if cell.cell_index() == top.cell_index():
            where, declared = name, spec["rings"]
        else:
            where, declared = f"{name}/{cell.name}", groups.get(cell.name)
        problems, summary = check_cell(layout, cell, declared)
        results.append((where, problems, summary))
    return results


# --------------------------------------------------------------------- cli --

def main(argv=None):
    parser = argparse.ArgumentParser(prog="potwell.checks.guard_ring", description="own guard rings of every listed cell")
    parser.add_argument("--gds", required=True, help="folder holding {cell}.gds")
    parser.add_argument("--cells", help="comma-separated cells, default every cell of the sizing file")
    parser.add_argument("--sizing", default=str(sizing.SIZING), help="sizing file")
    args = parser.parse_args(argv)

    try:
        cells = sizing.load(args.sizing)
    except sizing.SizingError as error:
        print(f"guard ring: {error}")
        return 1
    names = list(cells) if args.cells is None else [name for name in args.cells.split(",") if name]
    if not names:
        print("guard ring: no cells to check")
        return 1

    failed = 0
    for name in names:
        if name not in cells:
            print(f"guard ring: {name}: not a cell of the sizing file")
            failed += 1
            continue
        try:
            results = check_listed(args.gds, name, cells[name])
        except RingError as error:
            print(f"guard ring: {name}: {error}")
            failed += 1
            continue
        for where, problems, summary in results:
            if problems:
                print(f"guard ring: {where}: {'; '.join(problems)}")
                failed += 1
            else:
                print(f"{where}: pass, {summary}")
    if failed:
        print(f"guard ring: {plural(failed, 'failure')} in {plural(len(names), 'listed cell')}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
