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

from potwell.primitives import kit
from potwell.primitives.row import DUMMY, draw, nets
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
