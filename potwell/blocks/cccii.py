# ---------------------------------------------------------------------------
# cccii.py   the conveyor: loop pairs, Z mirrors, ISS source and sink
# ---------------------------------------------------------------------------

# Six rows stacked from the bottom: the ISS sink, the bottom Z mirror, the
# nmos pair (M1, M2), the pmos pair (M5, M6), the top Z mirror and the ISS
# source. Every row is drawn with the block's port columns in one fixed
# order, and the rows are placed so that the columns line up; one Metal3
# strap a net then joins its pads. The rows share their right edge, so a
# Metal2 bar on the right sides of the pmos rows' ntap rings joins them as
# VDD, and the block's own ptap ring is tied to each row's ptap ring on
# Metal1. The block has no orientation of its own: the amplifier places it
# twice, the second mirrored about its vertical axis.
#
# The block draws what the sizing file holds, so that a device removed there
# reaches the layout and LVS judges it. A row whose group or lone device is
# gone is left out and the stack closes up; a group that has lost a device
# draws the devices that remain.

from potwell.primitives import cc_pair, guard_ring, kit, mirror, row
from potwell.primitives.row import DUMMY

# the port columns, left to right
COLUMNS = ("Y", "X", "Z", "A", "B", "ZT", "ZB", "PB", "NB")

# rows from the bottom; a name is a group's or a lone device's
ROWS = ("MSNK", "z_bottom", "conveyor_n", "conveyor_p", "z_top", "MSRC")

STACK_GAP = 1.0   # ring to ring between rows
MARGIN    = 1.0   # rows' rings to the block's own ring
LONE_DUMMIES = 1


# ------------------------------------------------------------------ checks --

def lone_group(device, dummies=LONE_DUMMIES):
    """A lone device as a one-device group, so that the row draws it."""
    rings = ["ntap", "ptap"] if device["type"] == "pmos" else ["ptap"]
    return {"name": device["name"], "type": device["type"], "l": device["l"], "finger_w": device["finger_w"],
            "dummies": dummies, "rings": rings, "kind": "lone", "devices": [device]}


def order_of(group):
    """A group's finger order and finger width as drawn.

    A group left with one device is drawn as a lone device is, one run of its
    fingers between the dummies.
    """
    counts = [device["fingers"] for device in group["devices"]]
    dummies, width = group["dummies"], group["finger_w"]
    if len(counts) == 1:
        return [DUMMY] * dummies + [0] * counts[0] + [DUMMY] * dummies, width
    if group["kind"] == "pair":
        return cc_pair.pattern(counts[0], counts[1], dummies), width
    if group["kind"] == "mirror":
        return mirror.placement(counts, width, dummies)
    raise ValueError(f"the conveyor draws no {group['kind']} group")


def rows_of(spec):
    """Each row's group, its finger order and finger width, checked before any drawing.

    Rows that the sizing file no longer holds, or whose group has lost every
    device, are left out.
    """
    groups = {group["name"]: group for group in spec["groups"]}
    groups.update({device["name"]: lone_group(device) for device in spec["devices"]})
    extra = sorted(set(groups) - set(ROWS))
    if extra:
        raise ValueError(f"{spec['name']}: the conveyor draws the rows {', '.join(ROWS)}; not drawn {', '.join(extra)}")
    held = [name for name in ROWS if name in groups and groups[name]["devices"]]
    if not held:
        raise ValueError(f"{spec['name']}: the sizing file holds none of the rows {', '.join(ROWS)}")
    placed = []
    for name in held:
        group = groups[name]
        try:
            kit.grid_width(group["finger_w"])
            order, width = order_of(group)
            row.nets(group)
        except ValueError as problem:
            raise ValueError(f"{spec['name']}, {name}: {problem}") from None
        placed.append((group, order, width))
    return placed


# ---------------------------------------------------------------- drawing --

def build(layout, spec):
    cell = layout.create_cell(spec["name"])
    placed = rows_of(spec)

    # each row in a cell of its own, with the block's columns
    drawn = []
    for group, order, width in placed:
        child = layout.create_cell(f"{spec['name']}_{group['name']}")
        ports, outer, _ = row.draw(child, group, order, width, COLUMNS, fixed=True)
        net, (x, _) = next(iter(ports.items()))
        base = x - COLUMNS.index(net) * kit.TRACK_PITCH
        drawn.append((group, child, ports, outer, base))

    # columns lined up on the widest row, rows stacked ring to ring
    column0 = max(entry[4] for entry in drawn)
    y, placed_rows = 0.0, []
    for group, child, ports, outer, base in drawn:
        dx, dy = column0 - base, y - outer[1]
        kit.place(cell, child, dx, dy)
        placed_rows.append((group, {net: (px + dx, py + dy) for net, (px, py) in ports.items()},
                            (outer[0] + dx, outer[1] + dy, outer[2] + dx, outer[3] + dy)))
        y = outer[3] + dy + STACK_GAP

    # one Metal3 strap a net through its pads
    pads = {}
    for _, ports, _ in placed_rows:
        for net, point in ports.items():
            pads.setdefault(net, []).append(point)
    for net, points in pads.items():
        x = points[0][0]
        if len(points) > 1:
            low, high = min(p[1] for p in points), max(p[1] for p in points)
            kit.box(cell, "Metal3", x - kit.TRACK / 2, low, x + kit.TRACK / 2, high)

    # VDD: a Metal2 bar on the right sides of the pmos rows' ntap rings
    ntap = [outer for group, _, outer in placed_rows if "ntap" in group["rings"]]
    if ntap:
        side = ntap[0][2] - guard_ring.WELL_TO_P - guard_ring.WIDTH["ptap"] - guard_ring.WELL_ENC \
            - guard_ring.WIDTH["ntap"] / 2
        middles = [(outer[1] + outer[3]) / 2 for outer in ntap]
        for middle in middles:
            kit.via(cell, "Metal1", side, middle)
        if len(middles) > 1:
            kit.box(cell, "Metal2", side - kit.TRACK / 2, min(middles), side + kit.TRACK / 2, max(middles))
        kit.label(cell, "Metal2", "VDD", side, middles[0])

    # the block's own ptap ring, tied to each row's ptap ring on Metal1
    outers = [outer for _, _, outer in placed_rows]
    inner = (min(o[0] for o in outers) - MARGIN, outers[0][1] - MARGIN,
             max(o[2] for o in outers) + MARGIN, outers[-1][3] + MARGIN)
    guard_ring.rings(cell, spec["rings"], inner)
    for outer in outers:
        middle = (outer[1] + outer[3]) / 2
        kit.box(cell, "Metal1", inner[0] - 0.4, middle - 0.4, outer[0] + 0.4, middle + 0.4)

    # ports and internal nets labelled in the top cell; the own checks find
    # each matched device by its nets. A net that no device of the drawn rows
    # holds any more is left unlabelled, and LVS judges the port.
    used = {device[terminal] for group, _, _ in placed for device in group["devices"] for terminal in ("d", "g", "s")}
    for net in list(spec["ports"]) + list(spec["nets"]):
        if net in ("VDD", "VSS") or net not in used:
            continue
        if net not in pads:
            raise ValueError(f"{spec['name']}: net {net} is drawn nowhere")
        kit.label(cell, "Metal3", net, *pads[net][0])
    return cell
