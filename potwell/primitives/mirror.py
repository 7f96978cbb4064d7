# ---------------------------------------------------------------------------
# mirror.py   interdigitated current mirror with dummies
# ---------------------------------------------------------------------------

# The mirror is one row of single-gate fingers: dummies, a palindrome of the
# devices' fingers, dummies. A palindrome puts every device's centroid on the
# row's centre, but it holds at most one device with an odd finger count, in
# its middle slot. When more devices have odd counts (1:1, 1:1:1), every
# finger is drawn as two fingers of half the width, which keeps each W and
# the single row.
#
# Drains, and a source off the body rail, run on Metal2 tracks below the row
# and the gate on a Metal2 track above it. Each ends in a Metal3 port pad in
# a column to the right of the row. A source on the body rail is tied to the
# innermost ring on Metal1, as the dummies are.

from potwell import sizing
from potwell.primitives import cc_pair, guard_ring, kit

GAP        = cc_pair.GAP
CHANNEL    = cc_pair.CHANNEL
MARGIN     = cc_pair.MARGIN
COLUMN_GAP = cc_pair.COLUMN_GAP
DUMMY      = cc_pair.DUMMY
MIN_WIDTH  = 0.30   # narrowest hv finger the kit's PCell contacts
GRID       = 0.01   # finger widths sit on the 10 nm grid


# ---------------------------------------------------------------- ordering --

def interleave(counts):
    """Device indices, each count spread as evenly along the run as it goes.

    Each slot goes to the device furthest behind its even share; ties go to
    the first device.
    """
    total = sum(counts)
    order, taken = [], [0] * len(counts)
    for index in range(total):
        lag = [(index + 1) * count / total - done for count, done in zip(counts, taken)]
        pick = max(range(len(counts)), key=lambda device: (lag[device], -device))
        order.append(pick)
        taken[pick] += 1
    return order


def pattern(counts, dummies):
    """The finger order: dummies, a palindrome of the devices, dummies."""
    if len(counts) < 2:
        raise ValueError(f"a mirror needs at least two devices, not {len(counts)}")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"each device needs a whole number of fingers of 1 or more, not {count!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of 0 or more, not {dummies!r}")
    odd = [device for device, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"devices {', '.join(map(str, odd))} have odd finger counts, so no row shares their centroid")
    half = interleave([count // 2 for count in counts])
    return [DUMMY] * dummies + half + odd + half[::-1] + [DUMMY] * dummies


def halve(width):
    """Half a finger width, which must stay drawable by the kit's PCell."""
    half = width / 2
    if half < MIN_WIDTH - 1e-9 or abs(half / GRID - round(half / GRID)) > 1e-6:
        raise ValueError(f"a finger of {width:g} um cannot be split into two: each half must be"
                         f" at least {MIN_WIDTH} um and on the {GRID * 1000:g} nm grid")
    return round(half, 3)


def placement(counts, width, dummies):
    """The finger order and the finger width as drawn."""
    if sum(count % 2 for count in counts) > 1:
        return pattern([2 * count for count in counts], dummies), halve(width)
    return pattern(counts, dummies), width


def centroids(order):
    """Mean slot of each device in an order, keyed by device index."""
    slots = {}
    for index, device in enumerate(order):
        if device != DUMMY:
            slots.setdefault(device, []).append(index)
    return {device: sum(places) / len(places) for device, places in slots.items()}


# ------------------------------------------------------------------- nets --

def nets(group):
    """Gate nets and track nets of a group, in order of first use.

    A drain or source on its own device's gate is diode-connected at the
    finger, and one on the body rail goes to the ring; neither needs a track.
    """
    body = sizing.BODY[group["type"]]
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
                raise ValueError(f"{group['name']}: net {net} is a gate and a plain drain or source; the mirror cannot route it")
            tracks.append(net)
    return gates, tracks


# ------------------------------------------------------------------ drawing --

def draw(cell, group, order, width, columns=()):
    """Draw the group's row, tracks, port pads and rings into cell.

    order holds device indices and DUMMY, and width is the finger width as
    drawn. Returns the port pads as {net: (x, y)} on Metal3, the rings' outer
    box, and the rings' labels as {net: (x, y)} on Metal1, all in um.
    """
    kind, l = group["type"], group["l"]
    devices = group["devices"]
    body = sizing.BODY[kind]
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

    cc_pair._cover(cell, kind)
    outer, ring_labels = guard_ring.rings(cell, group["rings"], inner)
    return ports, outer, ring_labels


# ---------------------------------------------------------------- generator --

def build(layout, spec):
    """A test instance: the cell's one mirror, with every net labelled."""
    cell = layout.create_cell(spec["name"])
    group = spec["groups"][0]
    order, width = placement([device["fingers"] for device in group["devices"]], group["finger_w"], group["dummies"])
    ports, _, _ = draw(cell, group, order, width)
    for net, (x, y) in ports.items():
        kit.label(cell, "Metal3", net, x, y)
    return cell
