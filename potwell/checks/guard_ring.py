# ---------------------------------------------------------------------------
# guard_ring.py   own guard rings of every listed cell
# ---------------------------------------------------------------------------

import pathlib
import re
import sys

import klayout.db as db

from potwell import sizing
from potwell.checks import distance, gds
from potwell.checks.centroid import LABELS, STACK
from potwell.checks.gds import plural
from potwell.primitives.kit import LAYERS

KIT_CELL = re.compile(r"(nmosHV|pmosHV|ptap1|ntap1|via_stack)(\$\d+)*")   # a copied variant takes a second $N
REACH    = 1.0    # um, ring diffusion to the nearest contact under its strap
DISC     = 180    # sides of the disc that grows the contacts; error r * 1.5e-4
SUPPLY   = sizing.BODY["pmos"]   # net of an n-well that holds no declared device


class RingError(Exception):
    """The check cannot run on a cell: a missing or garbled input."""


# ----------------------------------------------------------------- reading --

def read(path, name):
    """The layout in path and its top cell called name."""
    return gds.read(path, name, RingError)


def is_kit(cell):
    return KIT_CELL.fullmatch(cell.name) is not None


def project_cells(layout, top, placed=()):
    """The top cell and every project cell below it, top first.

    A cell named in placed is a listed block that the top places; it is
    judged in its own layout, so neither it nor anything below it is taken.
    """
    found, queue = [], [top]
    while queue:
        cell = queue.pop(0)
        if any(seen.cell_index() == cell.cell_index() for seen in found):
            continue
        found.append(cell)
        for index in sorted(cell.each_child_cell()):
            child = layout.cell(index)
            if not is_kit(child) and child.name not in placed:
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

    def tap_point(self):
        """A point of the strap over one of its contacts."""
        return inner_point(next(iter(self.contacts.each())))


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


def inner_point(polygon):
    """A point inside a polygon: the mean corner of its first trapezoid, which is convex."""
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))


# -------------------------------------------------------------------- nets --

class Nets:
    """The listed cell's connectivity, flat, from the ntap diffusion and the
    gate poly up the metal stack, named by the labels of the top cell."""

    def __init__(self, layout, top):
        def region(key):
            return gds.flat(layout, top, LAYERS[key])

        def texts(key):
            return gds.top_texts(layout, top, LABELS[key])

        # conductors and joins, as in the centroid check
        well, poly = region("NWell"), region("GatPoly")
        self.layers = {"NWell": well, "ntap": ((region("Activ") - region("pSD")) & well) - poly,
                       "GatPoly": poly, "Cont": region("Cont"), **{key: region(key) for key in STACK}}
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        for key, layer in self.layers.items():
            self.l2n.register(layer, key)
            self.l2n.connect(layer)
        pairs = [("NWell", "ntap"), ("ntap", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1")]
        for lower, upper in pairs + list(zip(STACK, STACK[1:])):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for key in LABELS:
            labels = texts(key)
            self.l2n.register(labels, key + "_text")
            self.l2n.connect(self.layers[key], labels)
        self.l2n.extract_netlist()
        errors = [entry.message for entry in self.l2n.each_error() if entry.message]
        if errors:
            raise RingError(f"net extraction failed: {errors[0]}")

    def names(self, key, point):
        """The labels of the net under a point of the top cell on one layer, sorted; none if unlabelled."""
        net = self.l2n.probe_net(self.layers[key], point)
        if net is None or not net.name:
            return []
        return sorted(set(net.name.split(",")))


def placements(layout, cell, trans=None, found=None):
    """Every transformation of each project cell into the top cell, by cell index."""
    trans = db.ICplxTrans() if trans is None else trans
    found = {} if found is None else found
    found.setdefault(cell.cell_index(), []).append(trans)
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        if is_kit(child):
            continue
        for each in instance.cell_inst.each_cplx_trans():
            placements(layout, child, trans * each, found)
    return found


def declared_pmos(spec):
    """The pmos devices a listed cell declares, in groups or alone, as (name, gate, body)."""
    entries = [(group.get("type"), device) for group in spec.get("groups", []) for device in group.get("devices", [])]
    entries += [(device.get("type") if isinstance(device, dict) else None, device) for device in spec.get("devices", [])]
    found = []
    for kind, device in entries:
        if not isinstance(device, dict) or any(key not in device for key in ("name", "g", "b")):
            raise RingError(f"a declared device lacks its name, gate or body: {device!r}")
        if kind == "pmos":
            found.append((device["name"], device["g"], device["b"]))
    return found


def declaring(owners):
    """Declared bodies in words, from {body: device names}."""
    parts = []
    for body, names in sorted(owners.items()):
        verb = "declares" if len(names) == 1 else "declare"
        parts.append(f"{', '.join(names)} {verb} body {body}")
    return " and ".join(parts)


class Bodies:
    """The declared bodies of a listed cell's n-wells and the nets their rings are tied to.

    A declared pmos device is found in a well by the net of its gate; a
    dummy's gate sits on its ring and matches no declared device.
    """

    def __init__(self, layout, top, spec):
        self.layout, self.top = layout, top
        self.devices = declared_pmos(spec)
        self.placed = placements(layout, top)
        self.found = None

    def nets(self):
        if self.found is None:
            self.found = Nets(self.layout, self.top)
        return self.found

    def owners(self, trans, gates):
        """{body: device names} of the declared devices whose gate nets the gates carry."""
        if not self.devices:
            return {}
        carried = set()
        for gate in gates.each():
            carried.update(self.nets().names("GatPoly", trans * inner_point(gate)))
        owners = {}
        for name, gate, body in self.devices:
            if gate in carried:
                owners.setdefault(body, []).append(name)
        return owners

    def unringed(self, cell, gates, where):
        """The problem of an n-well without a ring, naming the bodies its devices declare."""
        problems = []
        for trans in self.placed[cell.cell_index()]:
            owners = self.owners(trans, gates)
            told = f" ({declaring(owners)})" if owners else ""
            problems.append(f"the n-well at {where} has no closed ntap ring of its own{told}")
        return list(dict.fromkeys(problems))

    def check(self, cell, loops, gates, where):
        """Problems of the nets that an n-well's tied rings reach, and the nets they are tied to."""
        problems, tied = [], set()
        subject = f"the ntap ring in the n-well at {where}"
        for trans in self.placed[cell.cell_index()]:
            owners = self.owners(trans, gates)
            if len(owners) > 1:
                problems.append(f"the n-well at {where} holds devices of more than one body: {declaring(owners)}")
                continue
            expected = next(iter(owners), SUPPLY)
            for ring in (ring for ring in loops if ring.tied):
                found = self.nets().names("Metal1", trans * ring.tap_point())
                if not found:
                    problems.append(f"the strap of {subject} reaches no labelled net")
                elif len(found) > 1:
                    problems.append(f"{subject} is tied to one net labelled {' and '.join(found)}")
                elif found[0] != expected:
                    why = declaring(owners) if owners else \
                        f"no declared pmos device lies in the well, so it belongs at {SUPPLY}"
                    problems.append(f"{subject} is tied to {found[0]}, but {why}")
                else:
                    tied.add(found[0])
        return list(dict.fromkeys(problems)), tied


# ------------------------------------------------------------------- check --

def check_cell(layout, cell, declared, bodies):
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

    # ntap ring in each own n-well, tied to the well's declared body
    wells = list(shapes.own("NWell").each())
    pmos = (gates & shapes.whole("pSD")).merged()
    ringed, tied = 0, set()
    for well in wells:
        where = place(layout, well.bbox())
        region = db.Region(well)
        loops = rings((activ - psd) & region, contacts, metal1)
        inner = gates.interacting(region)
        if not loops:
            problems += bodies.unringed(cell, pmos.interacting(region), where)
            continue
        ringed += 1
        if not any(ring.tied for ring in loops):
            problems.append(f"the ntap ring in the n-well at {where} carries no contact under Metal1")
            continue
        stray = outside(inner, loops).count()
        if stray:
            problems.append(f"{stray} of {plural(inner.count(), 'gate')} in the n-well at {where} lie outside its ntap ring")
        problems += faults(layout, loops, inner, f"the ntap ring in the n-well at {where}")
        found, nets = bodies.check(cell, loops, pmos.interacting(region), where)
        problems += found
        tied |= nets
    if declared is not None:
        if "ntap" in declared and not wells:
            problems.append("declares an ntap ring but draws no n-well of its own")
        if "ntap" not in declared and ringed:
            problems.append("draws an ntap ring that is not declared")
    if wells:
        other = f" tied to {', '.join(sorted(tied))}" if tied - {SUPPLY} else ""
        summary.append(f"ntap ring in {plural(len(wells), 'n-well')}{other}")
    if not summary:
        summary.append("no gates and no rings")
    return problems, ", ".join(summary)


def check_listed(folder, name, spec):
    """(where, problems, summary) for each project cell of one listed cell."""
    layout, top = read(pathlib.Path(folder) / f"{name}.gds", name)
    groups = {group["name"]: group["rings"] for group in spec.get("groups", [])}
    bodies = Bodies(layout, top, spec)
    results = []
    placed = {instance["of"] for instance in spec.get("instances", [])}
    for cell in project_cells(layout, top, placed):
        if cell.cell_index() == top.cell_index():
            where, declared = name, spec["rings"]
        else:
            where, declared = f"{name}/{cell.name}", groups.get(cell.name)
        problems, summary = check_cell(layout, cell, declared, bodies)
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
