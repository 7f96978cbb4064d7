# ---------------------------------------------------------------------------
# ring_cases.py   drawn cells for the guard-ring check
# ---------------------------------------------------------------------------

import klayout.db as db

from potwell.primitives.kit import LAYERS


WIDTH    = 0.8    # ring width
JOINT    = 0.4    # gap between a side and a flat tap
WELL_ENC = 0.5    # NWell beyond the ntap ring
CONT     = 0.16
PITCH    = 0.36   # contact to contact
RAIL     = {"ptap": "VSS", "ntap": "VDD"}


# ----------------------------------------------------------------- drawing --

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(cell, net, x, y):
    """A Metal1 net label at (x, y), without metal of its own."""
    index = cell.layout().layer(*LAYERS["Metal1.text"])
    cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))


def kit_cell(layout, base):
    """A new cell named as a kit PCell variant: base, base$1, base$2 ...

    The check takes the shapes of such a cell as shapes of the cell that
    places it, as it does for the kit's own taps and devices.
    """
    name, count = base, 0
    while layout.has_cell(name):
        count += 1
        name = f"{base}${count}"
    return layout.create_cell(name)


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def offsets(along, hole=None):
    """Contact places along a tap, 0.15 um from its ends; hole is a centred stretch without contacts."""
    if hole is None:
        count = max(1, int((along - 0.3) // PITCH))
        return [0.15 + index * PITCH for index in range(count)]
    low, high = (along - hole) / 2, (along + hole) / 2
    below = []
    while low - CONT >= 0.15 - 1e-9:
        low -= CONT
        below.insert(0, low)
        low -= PITCH - CONT
    above = []
    while high + CONT <= along - 0.15 + 1e-9:
        above.append(high)
        high += PITCH
    return below + above


def tap(layout, kind, w, h, contacts=True, hole=None, cut=None):
    """A kit-like tap of w by h: diffusion, implant for ptap, a contact row, Metal1.

    hole leaves a centred stretch of the row without contacts, and cut
    removes a centred stretch of Metal1 across the tap; both run along its
    longer side.
    """
    cell = kit_cell(layout, {"ptap": "ptap1", "ntap": "ntap1"}[kind])
    box(cell, "Activ", 0, 0, w, h)
    if kind == "ptap":
        box(cell, "pSD", -0.03, -0.03, w + 0.03, h + 0.03)
    along = max(w, h)
    pieces = [(0.05, along - 0.05)]
    if cut is not None:
        pieces = [(0.05, (along - cut) / 2), ((along + cut) / 2, along - 0.05)]
    for start, end in pieces:
        if w >= h:
            box(cell, "Metal1", start, 0.05, end, h - 0.05)
        else:
            box(cell, "Metal1", 0.05, start, w - 0.05, end)
    if contacts:
        for offset in offsets(along, hole):
            x, y = ((offset, (h - CONT) / 2) if w >= h else ((w - CONT) / 2, offset))
            box(cell, "Cont", x, y, x + CONT, y + CONT)
    return cell


def ring(cell, kind, x0, y0, x1, y1, width=WIDTH, gap=False, contacts=True, cut=None, bare=False, holes=None,
         net=None):
    """A tap ring around the inner box, drawn as the generator draws it; returns the outer box.

    Two full-height sides hold two flat taps between them, with a joint of
    diffusion and Metal1 but no contacts at each corner. gap leaves the lower left joint open. cut removes that much Metal1
    across the middle of the right side, bare draws the right side without
    contacts, and holes gives a side ("left" or "right") a centred stretch
    of that length without contacts. An ntap ring gets its NWell, WELL_ENC
    beyond the ring, in the same cell. net labels the middle of the left
    side, its rail (VSS or VDD) by default and nothing when empty.
    """
    layout = cell.layout()
    holes = holes or {}
    height = (y1 - y0) + 2 * width
    side = tap(layout, kind, width, height, contacts)
    left = tap(layout, kind, width, height, contacts, hole=holes["left"]) if "left" in holes else side
    right = side
    if cut is not None or bare or "right" in holes:
        right = tap(layout, kind, width, height, contacts and not bare, hole=holes.get("right"), cut=cut)
    flat = tap(layout, kind, (x1 - x0) - 2 * JOINT, width, contacts)
    place(cell, left, x0 - width, y0 - width)
    place(cell, right, x1, y0 - width)
    place(cell, flat, x0 + JOINT, y0 - width)
    place(cell, flat, x0 + JOINT, y1)
    joints = [(x0, y0 - width), (x1 - JOINT, y0 - width), (x0, y1), (x1 - JOINT, y1)]
    for index, (x, y) in enumerate(joints):
        if gap and index == 0:
            continue
        box(cell, "Activ", x, y, x + JOINT, y + width)
        if kind == "ptap":
            box(cell, "pSD", x, y - 0.03, x + JOINT, y + width + 0.03)
        box(cell, "Metal1", x - 0.1, y + 0.05, x + JOINT + 0.1, y + width - 0.05)
    net = RAIL[kind] if net is None else net
    if net:
        label(cell, net, x0 - width / 2, (y0 + y1) / 2)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if kind == "ntap":
        outer = (outer[0] - WELL_ENC, outer[1] - WELL_ENC, outer[2] + WELL_ENC, outer[3] + WELL_ENC)
        box(cell, "NWell", *outer)
    return outer


def device(cell, kind, x, y, w=2.0, l=1.0, gate=None):
    """A kit-like single-gate device with its channel's lower left at (x, y).

    A pmos carries its pSD and its own NWell, as the kit's pmosHV does. gate
    names the gate's net: its poly then runs up to a contact under a Metal1
    pad that carries the net's label, all in cell. Returns the device's
    extent, NWell and gate pad included.
    """
    layout = cell.layout()
    child = kit_cell(layout, {"nmos": "nmosHV", "pmos": "pmosHV"}[kind])
    sd = 0.5
    box(child, "Activ", -sd, 0, l + sd, w)
    box(child, "GatPoly", 0, -0.2, l, w + 0.2)
    for left in (-sd + 0.07, l + 0.07):
        box(child, "Cont", left, w / 2 - CONT / 2, left + CONT, w / 2 + CONT / 2)
        box(child, "Metal1", left - 0.05, 0.1, left + CONT + 0.05, w - 0.1)
    extent = (-sd, -0.2, l + sd, w + 0.2)
    if kind == "pmos":
        box(child, "pSD", -sd - 0.1, -0.1, l + sd + 0.1, w + 0.1)
        extent = (-sd - 0.4, -0.4, l + sd + 0.4, w + 0.4)
        box(child, "NWell", *extent)
    place(cell, child, x, y)
    if gate is not None:
        middle = x + l / 2
        box(cell, "GatPoly", x, y + w + 0.2, x + l, y + w + 0.7)
        box(cell, "Cont", middle - CONT / 2, y + w + 0.37, middle + CONT / 2, y + w + 0.37 + CONT)
        box(cell, "Metal1", middle - 0.15, y + w + 0.3, middle + 0.15, y + w + 0.6)
        label(cell, gate, middle, y + w + 0.45)
        extent = (extent[0], extent[1], extent[2], max(extent[3], w + 0.7))
    return (extent[0] + x, extent[1] + y, extent[2] + x, extent[3] + y)


def around(extent, margin=1.0):
    return (extent[0] - margin, extent[1] - margin, extent[2] + margin, extent[3] + margin)


# ------------------------------------------------------------------- cases --

def write(layout, path):
    layout.write(str(path))
    return path


def single(path, name, kind="nmos", kinds=("ptap",), faulty=None, **ring_options):
    """One device in the top cell, inside the given rings of the top cell.

    The ring options go to every ring, or only to the ring kind named by faulty.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    inner = around(device(top, kind, 0.0, 0.0))
    for which in ("ntap", "ptap"):
        if which in kinds:
            options = ring_options if faulty in (None, which) else {}
            outer = ring(top, which, *inner, **options)
            inner = around(outer)
    return write(layout, path)


def nested(path, name, outer=True, inner_ring=True, sub="inner"):
    """A project sub-cell with a device (and its own ptap ring), placed in the top cell."""
    layout = new_layout()
    top = layout.create_cell(name)
    child = layout.create_cell(sub)
    extent = around(device(child, "nmos", 0.0, 0.0))
    if inner_ring:
        extent = ring(child, "ptap", *extent)
    place(top, child, 3.0, 4.0)
    moved = (extent[0] + 3.0, extent[1] + 4.0, extent[2] + 3.0, extent[3] + 4.0)
    if outer:
        ring(top, "ptap", *around(moved))
    return write(layout, path)


def ring_in_subcell(path, name):
    """A device in the top cell, its only ptap ring drawn in a project sub-cell."""
    layout = new_layout()
    top = layout.create_cell(name)
    inner = around(device(top, "nmos", 0.0, 0.0))
    holder = layout.create_cell("ring_holder")
    ring(holder, "ptap", *inner)
    place(top, holder, 0.0, 0.0)
    return write(layout, path)


def beside(path, name, order=("in", "out")):
    """Two devices, one ringed and one 20 um to the right outside the ring, drawn in the given order."""
    layout = new_layout()
    top = layout.create_cell(name)
    inner = None
    for which in order:
        if which == "in":
            inner = around(device(top, "nmos", 0.0, 0.0))
        else:
            device(top, "nmos", 20.0, 0.0)
    ring(top, "ptap", *inner)
    return write(layout, path)


def ptap_over_well(path, name):
    """A ptap ring whose right side runs through an NWell, which breaks it as a ptap."""
    layout = new_layout()
    top = layout.create_cell(name)
    inner = around(device(top, "nmos", 0.0, 0.0))
    outer = ring(top, "ptap", *inner)
    box(top, "NWell", outer[2] - WIDTH - 0.2, outer[1] + 1.0, outer[2] + 3.0, outer[3] - 1.0)
    return write(layout, path)


def bare_well(path, name):
    """An nmos in its ptap ring and, beside it, an NWell with no device and no ring."""
    layout = new_layout()
    top = layout.create_cell(name)
    inner = around(device(top, "nmos", 0.0, 0.0))
    outer = ring(top, "ptap", *inner)
    box(top, "NWell", outer[2] + 2.0, 0.0, outer[2] + 6.0, 2.0)
    return write(layout, path)


def two_rooms(path, name, side_cut=None, bar_cut=None):
    """Two devices in one ptap ring whose crossbar of ptap parts them, so the ring has two holes.

    side_cut removes that much Metal1 across the ring's right side and
    bar_cut across the middle of the crossbar.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    first = device(top, "nmos", 0.0, 0.0)
    second = device(top, "nmos", 6.0, 0.0)
    x0, y0, x1, y1 = around((first[0], first[1], second[2], second[3]))
    ring(top, "ptap", x0, y0, x1, y1, cut=side_cut)
    bar = tap(layout, "ptap", WIDTH, y1 - y0, cut=bar_cut)
    place(top, bar, 3.1, y0)
    box(top, "Metal1", 3.15, y0 - 0.1, 3.1 + WIDTH - 0.05, y0 + 0.05)
    box(top, "Metal1", 3.15, y1 - 0.05, 3.1 + WIDTH - 0.05, y1 + 0.1)
    return write(layout, path)


def without(path, name, layer):
    """The nmos in its ptap ring with every shape of one layer removed."""
    single(path, name)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*LAYERS[layer]))
    return write(layout, path)


# ------------------------------------------------------------ biased wells --

STEP     = 4.0    # device to device in one well
WELL_GAP = 2.0    # NWell to NWell


def biased(path, name, wells=((("PG",), "REF"),), edge=None, short=False):
    """pmos devices in n-wells side by side, left to right, in one ptap ring.

    Each well is (gate nets, strap net): a device for each gate net, STEP
    apart, in an ntap ring whose strap is labelled with the strap net. An
    empty strap net leaves the strap unlabelled, and None draws no ntap
    ring, so each device sits in its own NWell. edge puts each strap label
    that far right of the Metal1 edge of the ring's left side, so a negative
    edge leaves it off the metal. short joins the straps of the first two
    rings with a Metal1 bar.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    left, outers, sides = 0.0, [], []
    for gates, strap in wells:
        extents = [device(top, "pmos", left + index * STEP, 0.0, gate=gate) for index, gate in enumerate(gates)]
        outer = (min(e[0] for e in extents), min(e[1] for e in extents),
                 max(e[2] for e in extents), max(e[3] for e in extents))
        if strap is not None:
            inner = around(outer)
            outer = ring(top, "ntap", *inner, net=strap if edge is None else "")
            middle = (inner[1] + inner[3]) / 2
            if edge is not None and strap:
                label(top, strap, inner[0] - WIDTH + 0.05 + edge, middle)
            sides.append((inner[0] - WIDTH / 2, inner[2] + WIDTH / 2, middle))
        outers.append(outer)
        left += outer[2] + WELL_GAP - outer[0]
    if short:
        (_, right, y), (start, _, _) = sides[:2]
        box(top, "Metal1", right, y - 0.15, start, y + 0.15)
    whole = (min(o[0] for o in outers), min(o[1] for o in outers),
             max(o[2] for o in outers), max(o[3] for o in outers))
    ring(top, "ptap", *around(whole))
    return write(layout, path)


def biased_row(path, name, strap_in_top=True, sub="reference_p"):
    """A pmos with gate PG in its ntap ring at REF and a ptap ring, in a
    project sub-cell placed at (3, 4) in the top cell, whose own ptap ring
    encloses it.

    The sub-cell labels the gate, the ntap ring (REF) and the ptap ring;
    the top cell labels the gate over the sub-cell's pad and, with
    strap_in_top, the ntap ring over the sub-cell's strap.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    child = layout.create_cell(sub)
    inner = around(device(child, "pmos", 0.0, 0.0, gate="PG"))
    outer = ring(child, "ptap", *around(ring(child, "ntap", *inner, net="REF")))
    x, y = 3.0, 4.0
    place(top, child, x, y)
    label(top, "PG", x + 0.5, y + 2.45)
    if strap_in_top:
        label(top, "REF", x + inner[0] - WIDTH / 2, y + (inner[1] + inner[3]) / 2)
    ring(top, "ptap", *around((outer[0] + x, outer[1] + y, outer[2] + x, outer[3] + y)))
    return write(layout, path)
