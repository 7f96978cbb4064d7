# ---------------------------------------------------------------------------
# binary_mirror.py   binary-weighted mirror array with dummies
# ---------------------------------------------------------------------------

# The array is a mirror whose outputs are one unit that is always on and the
# bits of 1, 2, 4 and more units, with an optional input diode of any number
# of units. Every unit is drawn as two fingers of half the unit width, placed
# as mirror images about the row's centre, so each bit's centroid sits there
# whatever its weight. The row, tracks, port pads and rings are the mirror's.

from potwell.primitives import kit, mirror


# ---------------------------------------------------------------- ordering --

def weights(bits):
    """Units of the outputs: the unit always on, then bit 0 upward."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"an array needs a whole number of bits of 1 or more, not {bits!r}")
    return [1] + [2 ** bit for bit in range(bits)]


def pattern(units, dummies):
    """The half-unit finger order of devices holding the given units."""
    return mirror.pattern([2 * count for count in units], dummies)


def bits(group):
    """The number of bits of a group, which must be a binary array."""
    devices = group["devices"]
    diodes = [device["name"] for device in devices if device["d"] == device["g"]]
    if len(diodes) > 1:
        raise ValueError(f"{group['name']}: an array has at most one input diode, not {', '.join(diodes)}")
    units = [device["fingers"] for device in devices if device["d"] != device["g"]]
    count = len(units) - 1
    if count < 1 or units != weights(count):
        raise ValueError(f"{group['name']}: the outputs must hold 1, 1, 2, 4 ... units in order, not {units}")
    return count


# ---------------------------------------------------------------- generator --

def build(layout, spec):
    """A test instance: the cell's one array, with every net labelled."""
    cell = layout.create_cell(spec["name"])
    group = spec["groups"][0]
    bits(group)
    order = pattern([device["fingers"] for device in group["devices"]], group["dummies"])
    ports, _, _ = mirror.draw(cell, group, order, mirror.halve(group["finger_w"]))
    for net, (x, y) in ports.items():
        kit.label(cell, "Metal3", net, x, y)
    return cell
