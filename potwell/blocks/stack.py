# ---------------------------------------------------------------------------
# stack.py   rows of a block stacked on shared port columns
# ---------------------------------------------------------------------------

# A block is a stack of rows, each a matched group or a run of lone devices
# inside rings of its own. Every row is drawn with the block's port columns
# in one fixed order and placed so that the columns line up; one Metal3
# strap a net then joins its pads. The rows share their right edge, so a
# Metal2 bar on the right sides of the VDD rows' ntap rings joins them, and
# the block's own ptap ring is tied to each row's ptap ring on Metal1.
#
# A block draws what the sizing file holds, so that a device removed there
# reaches the layout and LVS judges it. A row whose group or lone devices
# are gone is left out and the stack closes up; a group that has lost a
# device draws the devices that remain.

from potwell.primitives import binary_mirror, cc_pair, guard_ring, kit, mirror, row
from potwell.primitives.row import DUMMY

STACK_GAP    = 1.0   # ring to ring between rows
MARGIN       = 1.0   # rows' rings to the block's own ring
LONE_DUMMIES = 1

# an ntap ring's middle, in from the outer box of a row with both rings
NTAP_IN = guard_ring.WIDTH["ptap"] + guard_ring.WELL_TO_P + guard_ring.WELL_ENC + guard_ring.WIDTH["ntap"] / 2


# ------------------------------------------------------------------ checks --

def lone_group(name, devices, dummies=LONE_DUMMIES):
    """Lone devices of one type, width and length as one row, in the given order."""
    first = devices[0]
    for device in devices[1:]:
        if (device["type"], device["finger_w"], device["l"]) != (first["type"], first["finger_w"], first["l"]):
            raise ValueError(f"the lone devices of one row share type, finger width and length; "
                             f"{device['name']} differs from {first['name']}")
    rings = ["ntap", "ptap"] if first["type"] == "pmos" else ["ptap"]
    return {"name": name, "type": first["type"], "l": first["l"], "finger_w": first["finger_w"],
            "dummies": dummies, "rings": rings, "kind": "lone", "devices": list(devices)}


def order_of(group, block="stack", kinds=("pair", "mirror", "binary")):
    """A group's finger order and finger width as drawn, for a block that draws the given kinds.

    Lone devices, and a group left with one device, are drawn one run of
    fingers a device between the dummies.
    """
    counts = [device["fingers"] for device in group["devices"]]
    dummies, width = group["dummies"], group["finger_w"]
    if group["kind"] != "lone" and group["kind"] not in kinds:
        raise ValueError(f"the {block} draws no {group['kind']} group")
    if group["kind"] == "lone" or len(counts) == 1:
        order = [DUMMY] * dummies
        for index, count in enumerate(counts):
            order += [index] * count
        return order + [DUMMY] * dummies, width
    if group["kind"] == "pair":
        return cc_pair.pattern(counts[0], counts[1], dummies), width
    if group["kind"] == "mirror":
        return mirror.placement(counts, width, dummies)
    if group["kind"] == "binary":
        return binary_mirror.pattern(counts, dummies), mirror.halve(width)
    raise ValueError(f"the {block} draws no {group['kind']} group")


def folded(group, order, folds):
    """A mirror-symmetric finger order cut into rows that keep each device's centroid.

    The first row takes the left part of the run and the next the part
    beside it, which mirrors the first; stacked with their fingers lined up,
    each device sits about the middle of the rows in x and equally in each.
    """
    dummies = group["dummies"]
    inner = order[dummies:len(order) - dummies]
    if folds != 2:
        raise ValueError(f"a group folds into 2 rows, not {folds}")
    half = len(inner) // 2
    if len(inner) % 2 or inner[half:] != inner[:half][::-1]:
        raise ValueError("the finger order is not mirror-symmetric, so the group cannot be folded into two rows "
                         "about a common centroid")
    ends = [DUMMY] * dummies
    return [ends + inner[:half] + ends, ends + inner[half:] + ends]


def rows_of(spec, rows, block, kinds=("pair", "mirror", "binary")):
    """Each row's group, its finger order and finger width, checked before any drawing.

    rows maps a row's name, from the bottom, to the lone devices it holds,
    to None where the name is a matched group's drawn in one row, or to a
    count of rows the group is folded into. Rows that the sizing file no
    longer holds, or whose devices are all gone, are left out.
    """
    groups = {group["name"]: group for group in spec["groups"]}
    devices = {device["name"]: device for device in spec["devices"]}
    drawn = {name for name, members in rows.items() if not isinstance(members, tuple)}
    drawn |= {member for members in rows.values() if isinstance(members, tuple) for member in members}
    extra = sorted((set(groups) | set(devices)) - drawn)
    if extra:
        raise ValueError(f"{spec['name']}: the {block} draws the rows {', '.join(rows)}; not drawn {', '.join(extra)}")

    placed = []
    for name, members in rows.items():
        try:
            if isinstance(members, tuple):
                held = [devices[member] for member in members if member in devices]
                if not held:
                    continue
                group = lone_group(name, held)
            else:
                group = groups.get(name)
                if group is None or not group["devices"]:
                    continue
            kit.grid_width(group["finger_w"])
            order, width = order_of(group, block, kinds)
            row.nets(group)
            if isinstance(members, int) and len(group["devices"]) > 1:
                for part, part_order in enumerate(folded(group, order, members), 1):
                    placed.append((dict(group, name=f"{name}_{part}"), part_order, width))
                continue
        except ValueError as problem:
            raise ValueError(f"{spec['name']}, {name}: {problem}") from None
        placed.append((group, order, width))
    if not placed:
        raise ValueError(f"{spec['name']}: the sizing file holds none of the rows {', '.join(rows)}")
    return placed


# ---------------------------------------------------------------- drawing --

def stack(layout, cell, spec, placed, columns):
    """Draws the rows from the bottom on the block's columns and straps each net.

    Returns the placed rows as (group, pads, outer box) and the pads of
    each net, all in the block's frame.
    """
    # each row in a cell of its own, with the block's columns
    drawn = []
    for group, order, width in placed:
        child = layout.create_cell(f"{spec['name']}_{group['name']}")
        ports, outer, _ = row.draw(child, group, order, width, columns, fixed=True)
        net, (x, _) = next(iter(ports.items()))
        base = x - columns.index(net) * kit.TRACK_PITCH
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

    pads = {}
    for _, ports, _ in placed_rows:
        for net, point in ports.items():
            pads.setdefault(net, []).append(point)
    return placed_rows, pads, column0


def straps(cell, pads, reach=None):
    """One Metal3 strap a net through its pads; reach gives a net's strap an end beyond them."""
    reach = reach or {}
    for net, points in pads.items():
        x = points[0][0]
        ends = [p[1] for p in points] + ([reach[net]] if net in reach else [])
        if len(ends) > 1:
            kit.box(cell, "Metal3", x - kit.TRACK / 2, min(ends), x + kit.TRACK / 2, max(ends))


def vdd_bar(cell, placed_rows, low=None):
    """A Metal2 bar on the right sides of the VDD rows' ntap rings; its lower end and x.

    low takes the bar's lower end further down, to a port on the block's edge.
    """
    ntap = [outer for group, _, outer in placed_rows
            if "ntap" in group["rings"] and row.body_of(group) == "VDD"]
    if not ntap:
        return None
    side = ntap[0][2] - NTAP_IN
    middles = [(outer[1] + outer[3]) / 2 for outer in ntap]
    for middle in middles:
        kit.via(cell, "Metal1", side, middle)
    ends = middles + ([low] if low is not None else [])
    if len(ends) > 1:
        kit.box(cell, "Metal2", side - kit.TRACK / 2, min(ends), side + kit.TRACK / 2, max(ends))
    return side, min(ends)


def own_ring(cell, spec, placed_rows):
    """The block's own rings around the rows, tied to each row's ptap ring on Metal1; the inner box."""
    outers = [outer for _, _, outer in placed_rows]
    inner = (min(o[0] for o in outers) - MARGIN, outers[0][1] - MARGIN,
             max(o[2] for o in outers) + MARGIN, outers[-1][3] + MARGIN)
    guard_ring.rings(cell, spec["rings"], inner)
    for outer in outers:
        middle = (outer[1] + outer[3]) / 2
        kit.box(cell, "Metal1", inner[0] - 0.4, middle - 0.4, outer[0] + 0.4, middle + 0.4)
    return inner


def used_nets(placed):
    """Every net on a drain, gate or source of the drawn rows."""
    return {device[terminal] for group, _, _ in placed for device in group["devices"] for terminal in ("d", "g", "s")}
