# ---------------------------------------------------------------------------
# centroid.py   centroids and dummy edges of matched groups
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import klayout.db as db

from potwell.checks import gds
from potwell.primitives.kit import LAYERS

TOLERANCE   = 0.010   # um, centroids and dummy distances
REACH       = 1.5     # dummy step as a multiple of the group's pitch
PITCH_ALONE = 4.0     # pitch of a group of lone gates, in gate lengths
NEAR        = 2       # nets a gate may differ in to be named beside a missing device
RAILS       = ("VSS", "VDD")
TERMINALS   = ("d", "g", "s", "b")

STACK  = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
          "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABELS = {metal: LAYERS[f"{metal}.text"] for metal in ("Metal1", "Metal2", "Metal3")}
CLASSES = {"NMOS": "nmos", "PMOS": "pmos"}
SOURCE, GATE, DRAIN, BODY = range(4)   # terminal order of the MOS4 class


class CentroidError(Exception):
    """The check cannot run on a cell."""


# -------------------------------------------------------------- extraction --

class Gate:
    """One extracted gate: its type, nets and gate area, in um."""

    def __init__(self, kind, gate, source, drain, body, width, area, x, y, box):
        self.kind, self.gate, self.source, self.drain, self.body = kind, gate, source, drain, body
        self.width, self.area, self.x, self.y = width, area, x, y
        self.left, self.bottom, self.right, self.top = box

    def key(self):
        return (self.kind, self.gate, frozenset((self.source, self.drain)), self.body)

    def is_dummy(self):
        tied = {self.gate, self.source, self.drain}
        return len(tied) == 1 or tied <= {self.body, *RAILS}


def _moments(region):
    """Area and first moments of a region, from the outline of each polygon."""
    area = mx = my = 0.0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for index, points in enumerate(contours):
            a = cx = cy = 0.0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                a  += cross
                cx += (first.x + second.x) * cross
                cy += (first.y + second.y) * cross
            if a == 0:
                continue
            sign = 1 if index == 0 else -1
            area += sign * abs(a) / 2
            mx   += sign * abs(a) / 2 * cx / (3 * a)
            my   += sign * abs(a) / 2 * cy / (3 * a)
    return area, mx, my


def _read(path, name):
    return gds.read(path, name, CentroidError)


def extract(path, name):
    """The gates of cell name in the GDS at path, and its top-level label texts."""
    layout, top = _read(path, name)
    dbu = layout.dbu

    def region(key):
        return gds.flat(layout, top, LAYERS[key])

    def texts(key):
        return gds.top_texts(layout, top, LABELS[key])

    # derived layers
    activ, poly, psd, nwell, cont = (region(key) for key in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    chip   = db.Region(top.bbox().enlarged(1000))
    pwell  = chip - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gates  = poly & activ
    ngate  = (nactiv & gates) - nwell
    pgate  = (pactiv & gates) & nwell
    nsd    = (nactiv - nwell) - gates
    psd_fet = (pactiv & nwell) - gates
    ptap   = (pactiv - nwell) - poly
    ntap   = (nactiv & nwell) - poly
    metals = {key: region(key) for key in STACK}
    labels = {key: texts(key) for key in LABELS}

    # connectivity, as the kit's LVS deck draws it
    l2n = db.LayoutToNetlist(name, dbu)
    named = {"ngate": ngate, "pgate": pgate, "nsd": nsd, "psd_fet": psd_fet, "poly": poly,
             "pwell": pwell, "nwell": nwell, "ptap": ptap, "ntap": ntap, "cont": cont, **metals}
    for key, layer in named.items():
        l2n.register(layer, key)
    for key, layer in labels.items():
        l2n.register(layer, key + "_text")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd_fet, "G": pgate, "P": poly, "W": nwell})
    for layer in named.values():
        l2n.connect(layer)
    pairs = [(pwell, ptap), (nwell, ntap), (ptap, cont), (ntap, cont), (poly, cont),
             (nsd, cont), (psd_fet, cont), (cont, metals["Metal1"])]
    pairs += [(metals[lower], metals[upper]) for lower, upper in zip(STACK, STACK[1:])]
    for lower, upper in pairs:
        l2n.connect(lower, upper)
    for key, layer in labels.items():
        l2n.connect(metals[key], layer)
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_error() if entry.message]
    if errors:
        raise CentroidError(f"device extraction failed: {errors[0]}")

    # one Gate per device
    circuit = l2n.netlist().circuit_by_name(name)
    found = []
    for device in (circuit.each_device() if circuit else []):
        nets = [device.net_for_terminal(terminal) for terminal in (SOURCE, GATE, DRAIN, BODY)]
        source, gate, drain, body = (net.expanded_name() if net else None for net in nets)
        shape = db.Region()
        for reference in (nets[GATE].each_terminal() if nets[GATE] else []):
            if reference.device().id() == device.id() and reference.terminal_id() == GATE:
                for piece in l2n.shapes_of_terminal(reference).values():
                    shape += piece
        if shape.is_empty():
            raise CentroidError(f"device extraction failed: no gate shape for device {device.id()}")
        area, mx, my = _moments(shape)
        box = shape.bbox()
        found.append(Gate(CLASSES[device.device_class().name], gate, source, drain, body,
                          device.parameter("W"), area * dbu * dbu, mx / area * dbu, my / area * dbu,
                          (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    names = {text.string for layer in labels.values() for text in layer.each()}
    return found, names


# ------------------------------------------------------------------ groups --

def _declared(group, where):
    """The group's devices as (name, fingers, nets), with the schema checked."""
    devices = []
    for key in ("name", "type", "finger_w", "dummies", "devices"):
        if key not in group:
            raise CentroidError(f"{where}: the group has no '{key}'")
    if group["type"] not in ("nmos", "pmos"):
        raise CentroidError(f"{where}: type must be nmos or pmos, not {group['type']!r}")
    if not isinstance(group["devices"], list) or not group["devices"]:
        raise CentroidError(f"{where}: the group lists no devices")
    for device in group["devices"]:
        if not isinstance(device, dict) or any(key not in device for key in ("name", "fingers") + TERMINALS):
            raise CentroidError(f"{where}: a device lacks its name, fingers or nets: {device!r}")
        if any(device["name"] == other["name"] for other in devices):
            raise CentroidError(f"{where}: two devices are named {device['name']}")
        devices.append(device)
    return devices


def _key(group, device):
    return (group["type"], device["g"], frozenset((device["d"], device["s"])), device["b"])


def _count(number, word, words=None):
    return f"{number} {word if number == 1 else words or word + 's'}"


def _nets(device):
    return f"gate {device['g']}, drain/source {device['d']}/{device['s']}, body {device['b']}"


def _differences(device, gate):
    """The terminals where a gate's nets differ from a device's, as (terminal, declared, found)."""
    fewest = None
    for drain, source in ((gate.drain, gate.source), (gate.source, gate.drain)):
        pairs = (("gate", device["g"], gate.gate), ("drain", device["d"], drain),
                 ("source", device["s"], source), ("body", device["b"], gate.body))
        differ = [pair for pair in pairs if pair[1] != pair[2]]
        if fewest is None or len(differ) < len(fewest):
            fewest = differ
    return fewest


def _missing(group, device, gates, used):
    """Why a device of a group without gates has none, from the free gates closest in nets."""
    close = []
    for gate in gates:
        if id(gate) in used or {gate.gate, gate.source, gate.drain} <= {gate.body, *RAILS}:
            continue
        differ = _differences(device, gate)
        if len(differ) > NEAR:
            continue
        if gate.kind != group["type"]:
            differ = [("type", group["type"], gate.kind)] + differ
        close.append(differ)

    # the closest gates, merged by the terminals that differ
    variants = {}
    fewest = min((len(differ) for differ in close), default=None)
    for differ in (differ for differ in close if len(differ) == fewest):
        variant = variants.setdefault(tuple((word, declared) for word, declared, _ in differ), {"count": 0})
        variant["count"] += 1
        for word, declared, net in differ:
            variant.setdefault(word, set()).add(net)
    shown = []
    for terminals, variant in sorted(variants.items()):
        changes = " and ".join(f"{word} {' or '.join(sorted(variant[word]))} for {declared}" for word, declared in terminals)
        verb = "has" if variant["count"] == 1 else "have"
        shown.append(f"{_count(variant['count'], 'gate')} {verb} {changes}")
    tail = f"but {', '.join(shown)}" if shown else f"and no gate differs from it in {NEAR} nets or fewer"
    return f"no gate of the group is found in the layout: {device['name']} ({_nets(device)}) has none, {tail}"


def _rows(gates):
    """Group gates in rows where their vertical extents overlap, bottom first."""
    rows = []
    for gate in sorted(gates, key=lambda g: (g.bottom, g.x)):
        if rows and gate.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.top)
        else:
            rows.append({"bottom": gate.bottom, "top": gate.top, "gates": [gate]})
    for row in rows:
        row["gates"].sort(key=lambda g: g.x)
    return rows


def _pitch(rows):
    steps = [b.x - a.x for row in rows for a, b in zip(row["gates"], row["gates"][1:])]
    if steps:
        return max(steps)
    return PITCH_ALONE * max(g.right - g.left for row in rows for g in row["gates"])


def _edges(row, gates, used, reach):
    """Distances of the dummies at each end of a row from its outermost group gate."""
    inside = [g for g in gates if g.bottom < row["top"] and g.top > row["bottom"]]
    ends = {}
    for side, sign, outer in (("left", -1, row["gates"][0]), ("right", 1, row["gates"][-1])):
        beyond = sorted((g for g in inside if sign * (g.x - outer.x) > 0), key=lambda g: sign * g.x)
        distances, last = [], outer
        for gate in beyond:
            if id(gate) in used or not gate.is_dummy() or abs(gate.x - last.x) > reach:
                break
            distances.append(abs(gate.x - outer.x))
            last = gate
        ends[side] = distances
    return ends


def check_cell(path, spec):
    """Check every group of one cell; returns (summary lines, failure lines)."""
    name = spec["name"]
    groups = spec.get("groups", [])
    try:
        gates, labels = extract(path, name)
    except CentroidError as error:
        return [], [f"centroid: {name}: {error}"]

    # declared tuples over every group of the cell
    owners, declared = {}, {}
    for group in groups:
        where = f"{name}/{group.get('name', '?')}"
        try:
            declared[where] = _declared(group, where)
        except CentroidError as error:
            declared[where] = error
            continue
        for device in declared[where]:
            owners.setdefault(_key(group, device), []).append((where, device["name"]))

    # assignment by whole tuple
    assigned = {}
    for gate in gates:
        owner = owners.get(gate.key(), [])
        if len(owner) == 1:
            assigned.setdefault(owner[0], []).append(gate)
    used = {id(gate) for members in assigned.values() for gate in members}

    summary, failures = [], []
    for group in groups:
        where = f"{name}/{group.get('name', '?')}"
        devices = declared[where]
        problems, offset, dummies = _check_group(where, group, devices, labels, owners, assigned, gates, used)
        verdict = "fail" if problems else "pass"
        shown = "n/a" if offset is None else f"{offset:.3f} um"
        summary.append(f"{where}: centroid offset {shown}, dummies {dummies}: {verdict}")
        failures += [f"centroid: {where}: {problem}" for problem in problems]
    return summary, failures


def _check_group(where, group, devices, labels, owners, assigned, gates, used):
    if isinstance(devices, CentroidError):
        return [str(devices).split(": ", 1)[1]], None, "n/a"

    # nets and split
    problems = []
    absent = sorted({device[t] for device in devices for t in TERMINALS} - labels)
    if absent:
        problems.append(f"nets {', '.join(absent)} are not labelled in the top cell")
    for device in devices:
        others = [other for other in owners[_key(group, device)] if other != (where, device["name"])]
        if others:
            twins = ", ".join(f"{w}/{n}" if w != where else n for w, n in others)
            problems.append(f"{device['name']} has the same nets as {twins} ({_nets(device)}), so the group cannot be split")
    if problems:
        return problems, None, "n/a"
    members = {device["name"]: assigned.get((where, device["name"]), []) for device in devices}
    if not any(members.values()):
        return [_missing(group, device, gates, used) for device in devices], None, "n/a"

    # fingers, each drawn as one gate or as a few gates of a part of its width
    own = [g for chosen in members.values() for g in chosen]
    widths = sorted({round(g.width, 3) for g in own})
    split = round(group["finger_w"] / widths[0])
    whole = len(widths) == 1 and split >= 1 and round(split * widths[0], 3) == round(group["finger_w"], 3)
    if len(widths) > 1:
        problems.append(f"gates of unequal width {', '.join(f'{w:.3f}' for w in widths)} um")
    elif not whole:
        problems.append(f"gates are {widths[0]:.3f} um wide, which is not finger_w {group['finger_w']:.3f} um or a whole part of it")
    for device in devices:
        count = len(members[device["name"]])
        each = f" of {split} gates each" if split > 1 else ""
        if count == 0:
            problems.append(f"{device['name']}: no gate with {_nets(device)} is found")
        elif whole and count != device["fingers"] * split:
            problems.append(f"{device['name']} has {_count(count, 'gate')}, declared {_count(device['fingers'], 'finger')}{each}")

    # centroids
    centres = {}
    for device in devices:
        chosen = members[device["name"]]
        if chosen:
            area = sum(g.area for g in chosen)
            centres[device["name"]] = (sum(g.area * g.x for g in chosen) / area,
                                       sum(g.area * g.y for g in chosen) / area)
    offset, worst = 0.0, None
    names = [device["name"] for device in devices if device["name"] in centres]
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            (x0, y0), (x1, y1) = centres[first], centres[second]
            distance = round(math.hypot(x1 - x0, y1 - y0), 6)
            if distance > offset:
                offset, worst = distance, (first, second)
    if offset > TOLERANCE:
        problems.append(f"{worst[0]} centroid {offset:.3f} um from {worst[1]}, beyond {TOLERANCE:.3f} um")

    # dummy edges
    rows = _rows(own)
    reach = REACH * _pitch(rows)
    kind = group["type"]
    same = [g for g in gates if g.kind == kind]
    counts = []
    for number, row in enumerate(rows, 1):
        ends = _edges(row, same, used, reach)
        left, right = ends["left"], ends["right"]
        label = f"row {number}" if len(rows) > 1 else "the row"
        counts.append(f"{len(left)}|{len(right)}")
        if len(left) != len(right):
            problems.append(f"{label} ends in {_count(len(left), 'dummy', 'dummies')} on the left and {len(right)} on the right")
        elif len(left) != group["dummies"]:
            problems.append(f"{label} ends in {_count(len(left), 'dummy', 'dummies')} at each end, declared {group['dummies']}")
        for index, (a, b) in enumerate(zip(left, right), 1):
            if abs(round(a - b, 6)) > TOLERANCE:
                problems.append(f"{label}: dummy {index} lies {a:.3f} um from the group on the left "
                                f"and {b:.3f} um on the right, beyond {TOLERANCE:.3f} um")
    return problems, offset, " ".join(counts)


# --------------------------------------------------------------------- cli --

def lines(folder, name, spec):
    """The printed lines of one cell, as (text, failed): a summary line per group, then its failures."""
    if not spec.get("groups"):
        return [(f"{name}: no matched group", False)]
    summary, failures = check_cell(pathlib.Path(folder) / f"{name}.gds", spec)
    return [(line, False) for line in summary] + [(line, True) for line in failures]


def main(argv=None):
    return gds.command(argv, "centroid", "check centroids and dummy edges of the matched groups", lines,
                       CentroidError, unknown="no such cell in the sizing file", sizing_prefix="sizing file: ")


if __name__ == "__main__":
    sys.exit(main())
