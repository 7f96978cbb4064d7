# ---------------------------------------------------------------------------
# guard_ring.py   own guard rings of every listed cell
# ---------------------------------------------------------------------------

import pathlib
import re
import sys

import klayout.db as db

from potwell.checks import distance, gds
from potwell.checks.gds import plural
from potwell.primitives.kit import LAYERS

KIT_CELL = re.compile(r"(nmosHV|pmosHV|ptap1|ntap1|via_stack)(\$\d+)?")
REACH    = 1.0    # um, ring diffusion to the nearest contact under its strap
DISC     = 180    # sides of the disc that grows the contacts; error r * 1.5e-4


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

def holes(polygon):
    """The areas enclosed by a polygon's holes."""
    region = db.Region()
    for hole in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return region


class Ring:
    """One closed loop of a tap: what it encloses, its Metal1 strap and the contacts under it."""

    def __init__(self, polygon, contacts, metal1):
        self.diffusion = db.Region(polygon)
        self.inside = holes(polygon)
        self.strap = (self.diffusion & metal1).merged()
        self.contacts = (self.strap & contacts).merged()
        self.tied = not self.contacts.is_empty()

    def strap_closed(self, gates):
        """True when the strap is a loop whose holes hold the same gates as the ring's."""
        inside = db.Region()
        for loop in self.strap.each():
            inside += holes(loop)
        if inside.is_empty():
            return False
        return (gates.inside(self.inside) ^ gates.inside(inside.merged())).is_empty()

    def farthest(self, layout):
        """The largest distance of the diffusion from a strapped contact and where; None within REACH."""
        reach = int(round(REACH / layout.dbu))
        if distance.uncovered(self.diffusion, self.contacts, reach, DISC).is_empty():
            return None
        radius, beyond = distance.largest_distance(self.diffusion, self.contacts, DISC, low=reach)
        return radius * layout.dbu, place(layout, next(iter(beyond.each())).bbox())


def rings(tap, contacts, metal1):
    return [Ring(polygon, contacts, metal1) for polygon in tap.merged().each() if polygon.holes()]


def outside(gates, loops):
    """Gates not wholly inside the holes of the tied loops."""
    inside = db.Region()
    for ring in loops:
        if ring.tied:
            inside += ring.inside
    return gates.not_inside(inside.merged())


def faults(layout, loops, gates, subject):
    """Open straps and diffusion beyond REACH on the tied loops of one tap."""
    problems = []
    for ring in loops:
        if not ring.tied:
            continue
        if not ring.strap_closed(gates):
            problems.append(f"the Metal1 strap of {subject} is not closed")
        far = ring.farthest(layout)
        if far is not None:
            problems.append(f"{subject} has diffusion {far[0]:.3f} um from the nearest contact under its strap, "
                            f"beyond the reach of {REACH:.3f} um, at {far[1]}")
    return problems


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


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
            problems += faults(layout, loops, gates, "its own ptap ring")
            summary.append(f"ptap ring around {plural(gates.count(), 'gate')}")
    elif loops and declared is not None:
        problems.append("draws a ptap ring that is not declared")
    elif loops:
        problems += faults(layout, loops, gates, "its own ptap ring")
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
        problems += faults(layout, loops, inner, f"the ntap ring in the n-well at {where}")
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

def lines(folder, name, spec):
    """The printed lines of one listed cell, as (text, failed)."""
    found = []
    for where, problems, summary in check_listed(folder, name, spec):
        if problems:
            found.append((f"guard ring: {where}: {'; '.join(problems)}", True))
        else:
            found.append((f"{where}: pass, {summary}", False))
    return found


def main(argv=None):
    return gds.command(argv, "guard ring", "own guard rings of every listed cell", lines, RingError)


if __name__ == "__main__":
    sys.exit(main())
