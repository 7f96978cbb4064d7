# ---------------------------------------------------------------------------
# row.py   one row of fingers with tracks, pads and rings
# ---------------------------------------------------------------------------

# A row of single-gate fingers in a given order, with dummies where the order
# says so. Drains and sources run on Metal2 tracks below the row and gate
# nets on Metal2 tracks above it, each ending in a Metal3 port pad in a
# column to the right of the row, where a parent cell can strap to it. A
# drain or source on its own gate is diode-connected at the finger, and one
# on the body is tied to the innermost ring on Metal1, as the dummies
# are. The pair, mirror and binary array generators draw with it.

from potwell import sizing
from potwell.primitives import guard_ring, kit

GAP        = 0.60   # active to active between fingers
CHANNEL    = 1.00   # active edge to the first source/drain track
MARGIN     = 1.20   # devices, tracks and pads to the inner edge of the rings
COLUMN_GAP = 1.00   # last finger to the first port column
DUMMY      = -1


# ------------------------------------------------------------------- nets --

def body_of(group):
    """The net of the row's innermost ring: the devices' one body.

    An nmos sits in the substrate at VSS; a pmos row's n-well takes its
    devices' body, VDD or, in a block, a net of its own.
    """
    bodies = sorted({device["b"] for device in group["devices"]})
    if len(bodies) > 1:
        raise ValueError(f"the devices of one row share one body, not {', '.join(bodies)}")
    if not bodies:
        return sizing.BODY[group["type"]]
    if group["type"] == "nmos" and bodies[0] != sizing.BODY["nmos"]:
        raise ValueError(f"an nmos row sits in the substrate at VSS, not {bodies[0]}")
    return bodies[0]


def nets(group):
    """Gate nets and track nets of a group, in order of first use.

    A drain or source on its own device's gate is diode-connected at the
    finger, and one on the body goes to the ring; neither needs a track.
    """
    body = body_of(group)
    gates, tracks = [], []
    for device in group["devices"]:
        if device["g"] == body:
            raise ValueError(f"{group['name']}: device {device['name']} has its gate on the body rail {body}")
        if device["g"] not in gates:
            gates.append(device["g"])
    for device in group["devices"]:
        for terminal in ("s", "d"):
            net = device[terminal]
            if net in (device["g"], body) or net in tracks:
                continue
            if net in gates:
                raise ValueError(f"{group['name']}: net {net} is a gate and a plain drain or source; the row cannot route it")
            tracks.append(net)
    return gates, tracks


# ------------------------------------------------------------------ drawing --

def draw(cell, group, order, width, columns=(), fixed=False):
    """Draw the group's row, tracks, port pads and rings into cell.

    order holds device indices and DUMMY, and width is the finger width as
    drawn. The port columns take the caller's order first; with fixed, every
    net must be in columns and keeps its place there, gaps and all, so that
    rows drawn for one block share their columns and their right edge.
    Returns the port pads as {net: (x, y)} on Metal3, the rings' outer box,
    and the rings' labels as {net: (x, y)} on Metal1, all in um.
    """
    kind, l = group["type"], group["l"]
    devices = group["devices"]
    body = body_of(group)
    gates, tracks = nets(group)

    # fingers
    fingers, x = [], 0.0
    for slot in order:
        finger = kit.finger(cell, kind, width, l, x, 0.0)
        fingers.append((slot, finger))
        x += finger.width + GAP
    row_left = fingers[0][1].active[0]
    row_right = fingers[-1][1].active[2]
    top = fingers[0][1].active[3]
    pad_y = top + (kit.PAD_LOW + kit.PAD_HIGH) / 2

    # track heights
    track_y = {net: -(CHANNEL + index * kit.TRACK_PITCH) for index, net in enumerate(tracks)}
    gate_y = {net: pad_y + index * kit.TRACK_PITCH for index, net in enumerate(gates)}
    lowest = min(track_y.values(), default=-CHANNEL) - kit.TRACK / 2
    highest = max(gate_y.values()) + kit.TRACK / 2

    # port columns, the caller's order first
    if fixed:
        missing = [net for net in gates + tracks if net not in columns]
        if missing:
            raise ValueError(f"{group['name']}: nets {', '.join(missing)} have no column of the block")
        ordered = list(columns)
    else:
        ordered = [net for net in columns if net in gates + tracks]
        ordered += [net for net in gates + tracks if net not in ordered]
    column_x = {net: row_right + COLUMN_GAP + index * kit.TRACK_PITCH for index, net in enumerate(ordered)}
    right = max(column_x.values()) + kit.TRACK / 2

    # inner box of the rings, which the dummies and rail sources reach down to
    inner = (row_left - MARGIN, lowest - MARGIN, right + MARGIN, highest + MARGIN)
    ring_reach = inner[1] - 0.4

    for slot, finger in fingers:
        source, drain, pad = finger.source, finger.drain, finger.pad
        centre = (pad[0] + pad[2]) / 2
        if slot == DUMMY:
            # dummy: gate, source and drain tied to the body ring
            kit.box(cell, "Metal1", source[0], pad[1], drain[2], pad[3])
            for strip in (source, drain):
                kit.box(cell, "Metal1", strip[0], ring_reach, strip[2], pad[3])
            continue
        device = devices[slot]

        # gate to its track
        y = gate_y[device["g"]]
        if y > pad_y:
            kit.box(cell, "Metal1", pad[0], pad_y, pad[2], y + kit.TRACK / 2)
        kit.via(cell, "Metal1", centre, y)

        # source and drain to the gate, the ring or a track
        for terminal, strip in (("s", source), ("d", drain)):
            net = device[terminal]
            if net == device["g"]:
                kit.box(cell, "Metal1", strip[0], strip[3], strip[2], pad[3])
                kit.box(cell, "Metal1", min(pad[2], strip[0]), pad[1], max(pad[0], strip[2]), pad[3])
                continue
            if net == body:
                kit.box(cell, "Metal1", strip[0], ring_reach, strip[2], strip[1])
                continue
            y = track_y[net]
            kit.box(cell, "Metal1", strip[0], y - kit.TRACK / 2, strip[2], strip[1])
            kit.via(cell, "Metal1", (strip[0] + strip[2]) / 2, y)

    # tracks and port pads
    ports = {}
    for net, y in list(track_y.items()) + list(gate_y.items()):
        x = column_x[net]
        kit.box(cell, "Metal2", row_left, y - kit.TRACK / 2, x + kit.TRACK / 2, y + kit.TRACK / 2)
        kit.via(cell, "Metal2", x, y)
        ports[net] = (x, y)

    # thick oxide and implant over the whole row
    cover(cell, kind)
    outer, ring_labels = guard_ring.rings(cell, group["rings"], inner, well=body if kind == "pmos" else "VDD")
    return ports, outer, ring_labels



def cover(cell, kind):
    """One ThickGateOx (and pSD for pmos) over the row, so no narrow gaps stay."""
    layout = cell.layout()
    for name in ("ThickGateOx",) + (("pSD",) if kind == "pmos" else ()):
        index = kit.layer(layout, name)
        region = kit.pya.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        cell.shapes(index).insert(region.bbox())
