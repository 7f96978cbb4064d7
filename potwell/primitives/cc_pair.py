# ---------------------------------------------------------------------------
# cc_pair.py   common-centroid matched pair with dummies
# ---------------------------------------------------------------------------

# The pair is one row of single-gate fingers, each device's fingers placed as
# a palindrome so that both centroids fall on the row's centre, with dummies
# at both ends.

from potwell.primitives import kit, row
from potwell.primitives.row import DUMMY


# ---------------------------------------------------------------- ordering --

def _spread(first, second):
    """first and second items (0 and 1) interleaved as evenly as they go."""
    total = first + second
    order, taken = [], 0
    for index in range(total):
        want = round((index + 1) * first / total) if total else 0
        if want > taken:
            order.append(0)
            taken += 1
        else:
            order.append(1)
    return order


def pattern(first, second, dummies):
    """The finger order: dummies, a palindrome of devices 0 and 1, dummies."""
    if first < 1 or second < 1:
        raise ValueError("each device of a pair needs at least one finger")
    if first % 2 and second % 2:
        raise ValueError(f"fingers {first} and {second} are both odd, so no row shares their centroid")
    half = _spread(first // 2, second // 2)
    middle = [0] * (first % 2) + [1] * (second % 2)
    return [DUMMY] * dummies + half + middle + half[::-1] + [DUMMY] * dummies


# ---------------------------------------------------------------- drawing --

def draw(cell, group, columns=()):
    """Draw the pair's row, tracks, port pads and rings into cell; see row.draw."""
    devices = group["devices"]
    order = pattern(devices[0]["fingers"], devices[1]["fingers"], group["dummies"])
    return row.draw(cell, group, order, group["finger_w"], columns)


# ---------------------------------------------------------------- generator --

def build(layout, spec):
    """A test instance: the cell's one group, with every net labelled."""
    cell = layout.create_cell(spec["name"])
    group = spec["groups"][0]
    ports, _, _ = draw(cell, group)
    for net, (x, y) in ports.items():
        kit.label(cell, "Metal3", net, x, y)
    return cell
