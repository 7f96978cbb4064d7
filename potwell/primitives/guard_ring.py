# ---------------------------------------------------------------------------
# guard_ring.py   ptap and ntap guard rings from the kit's taps
# ---------------------------------------------------------------------------

from potwell.primitives import kit

WIDTH      = {"ptap": 0.78, "ntap": 1.0}   # ntap1 under 1 um breaks NBL.a
PCELL      = {"ptap": "ptap1", "ntap": "ntap1"}
WELL_ENC   = 0.5                            # NWell beyond the ntap ring
WELL_TO_P  = 1.0                            # NWell edge to the ptap ring
JOINT      = 0.40                           # gap between side and flat taps


def ring(cell, kind, x0, y0, x1, y1, width=None):
    """A closed tap ring around the inner box; returns the outer box.

    The sides are taps of the full height and the top and bottom are taps
    between them. The kit's taps centre their contact arrays, so two that
    abut can put contacts closer than Cnt.b; each joint is a short gap that
    is filled with diffusion, implant and Metal1 but no contacts.
    """
    if kind not in PCELL:
        raise ValueError(f"unknown ring kind {kind!r}: ptap or ntap")
    width = WIDTH[kind] if width is None else width
    if width < WIDTH[kind]:
        raise ValueError(f"a {kind} ring must be at least {WIDTH[kind]} um wide")
    layout = cell.layout()
    height = (y1 - y0) + 2 * width
    side = kit.pcell(layout, PCELL[kind], w=width, l=height)
    flat = kit.pcell(layout, PCELL[kind], w=(x1 - x0) - 2 * JOINT, l=width)

    # sides, then top and bottom
    kit.place(cell, side, x0 - width, y0 - width)
    kit.place(cell, side, x1, y0 - width)
    kit.place(cell, flat, x0 + JOINT, y0 - width)
    kit.place(cell, flat, x0 + JOINT, y1)

    # joints: diffusion and implant in the gap, Metal1 from tap to tap
    flat_metal = kit.boxes(flat, "Metal1")[0]
    side_metal = kit.boxes(side, "Metal1")[0]
    left_metal = (x0 - width + side_metal[2] - 0.05, x0 + JOINT + flat_metal[0] + 0.05)
    right_metal = (x0 + JOINT + flat_metal[2] - 0.05, x1 + side_metal[0] + 0.05)
    for bottom in (y0 - width, y1):
        for (left, right), (metal_left, metal_right) in (((x0, x0 + JOINT), left_metal),
                                                         ((x1 - JOINT, x1), right_metal)):
            kit.box(cell, "Activ", left, bottom, right, bottom + width)
            if kind == "ptap":
                kit.box(cell, "pSD", left, bottom - 0.03, right, bottom + width + 0.03)
            kit.box(cell, "Metal1", metal_left, bottom + flat_metal[1], metal_right, bottom + flat_metal[3])

    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if kind == "ntap":
        kit.box(cell, "NWell", outer[0] - WELL_ENC, outer[1] - WELL_ENC, outer[2] + WELL_ENC, outer[3] + WELL_ENC)
        outer = (outer[0] - WELL_ENC, outer[1] - WELL_ENC, outer[2] + WELL_ENC, outer[3] + WELL_ENC)
    return outer


def ring_label(cell, net, inner, width):
    """Label a ring's net on the Metal1 of its left side; returns the place."""
    x, y = inner[0] - width / 2, (inner[1] + inner[3]) / 2
    kit.label(cell, "Metal1", net, x, y)
    return x, y


def rings(cell, kinds, inner, well="VDD"):
    """The rings a cell declares, innermost first: ntap in its well, then ptap.

    Each ring's net is labelled (ntap the well's net, VDD unless a block
    gives its own, ptap VSS). Returns the outer box and the labels' places as
    {net: (x, y)} on Metal1.
    """
    x0, y0, x1, y1 = inner
    places = {}
    if "ntap" in kinds:
        places[well] = ring_label(cell, well, (x0, y0, x1, y1), WIDTH["ntap"])
        x0, y0, x1, y1 = ring(cell, "ntap", x0, y0, x1, y1)
        x0, y0, x1, y1 = x0 - WELL_TO_P, y0 - WELL_TO_P, x1 + WELL_TO_P, y1 + WELL_TO_P
    places["VSS"] = ring_label(cell, "VSS", (x0, y0, x1, y1), WIDTH["ptap"])
    return ring(cell, "ptap", x0, y0, x1, y1), places


# ---------------------------------------------------------------- generator --

MARGIN = 1.2   # device to the inner edge of the rings


def build(layout, spec):
    """A test instance: the declared rings around one device, its nets labelled."""
    cell = layout.create_cell(spec["name"])
    device = spec["devices"][0]
    finger = kit.finger(cell, device["type"], device["w"], device["l"], 0.0, 0.0)
    for net, strip in ((device["s"], finger.source), (device["d"], finger.drain)):
        kit.label(cell, "Metal1", net, (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2)
    pad = finger.pad
    kit.label(cell, "Metal1", device["g"], (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    extent = cell.bbox()
    inner = (extent.left / kit.UM - MARGIN, extent.bottom / kit.UM - MARGIN,
             extent.right / kit.UM + MARGIN, extent.top / kit.UM + MARGIN)
    rings(cell, spec["rings"], inner)
    return cell
