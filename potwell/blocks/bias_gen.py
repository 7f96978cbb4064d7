# ---------------------------------------------------------------------------
# bias_gen.py   reference, start-up, DAC and distribution of the bias
# ---------------------------------------------------------------------------

# Rows stacked from the bottom on the block's port columns: the code
# switches, the power-down switches, the kick, the long nmos fingers (the
# start-up device and the distribution's cascode MNC), MRB, the reference's
# nmos mirror and pmos pair, the DAC folded into two rows, MPP and the
# distribution mirror. The reference's pmos pair sits in an n-well of its
# own whose ntap ring is tied to REF through a via stack on the ring's lower
# side. The other pmos rows' wells are at VDD. NB and PB leave on the top
# edge, which faces the conveyors, and CODE0 to CODE3, PD, REF and VDD on the
# bottom edge, which faces the pins; VSS is the block's own ptap ring.

from potwell.blocks import stack
from potwell.primitives import guard_ring, kit, row

# the port columns, left to right
COLUMNS = ("CODE0", "CODE1", "CODE2", "CODE3", "PD", "PDB", "SU", "KX", "KS", "REF", "PG", "SB", "NG", "PM",
           "D0", "D1", "D2", "D3", "NB", "NC", "PB", "VDD")

# rows from the bottom: lone devices in the order drawn, None for a matched
# group in one row, or the rows a matched group is folded into
ROWS = {
    "code_switches": ("SW0", "SW1", "SW2", "SW3"),
    "power_down_n":  ("MXN", "MQN", "MQB", "MQG"),
    "power_down_p":  ("MXP", "MSE"),
    "release_p":     ("MQP", "MQM"),
    "kick_p":        ("MKU",),
    "kick_n":        ("MKD", "MKE"),
    "kick":          ("MK",),
    "long_n":        ("MS", "MNC"),
    "MRB":           ("MRB",),
    "reference_n":   None,
    "reference_p":   None,
    "dac":           2,
    "MPP":           ("MPP",),
    "distribution":  None,
}

TOP_PORTS = ("NB", "PB")
EDGE      = kit.TRACK / 2   # a port's label, in from the block's edge


# ------------------------------------------------------------------ checks --

def rows_of(spec):
    """Each row's group, its finger order and finger width, checked before any drawing."""
    placed = stack.rows_of(spec, ROWS, "bias generator")
    for group, _, _ in placed:
        well = row.body_of(group)
        if group["type"] == "pmos" and well not in spec["ports"]:
            raise ValueError(f"{spec['name']}, {group['name']}: the well net {well} is not a port of the block")
    return placed


# ---------------------------------------------------------------- drawing --

def build(layout, spec):
    cell = layout.create_cell(spec["name"])
    placed = rows_of(spec)
    placed_rows, pads, column0 = stack.stack(layout, cell, spec, placed, COLUMNS)

    # a well off VDD: a via stack from its ntap ring's lower side to the net's column
    for group, _, outer in placed_rows:
        well = row.body_of(group)
        if group["type"] != "pmos" or well == "VDD":
            continue
        x = column0 + COLUMNS.index(well) * kit.TRACK_PITCH
        y = outer[1] + stack.NTAP_IN
        kit.via(cell, "Metal1", x, y)
        kit.via(cell, "Metal2", x, y)
        # the Metal2 landing stands upright, long enough for M2.d (0.144 um2)
        kit.box(cell, "Metal2", x - kit.TRACK / 2, y - 0.3, x + kit.TRACK / 2, y + 0.3)
        pads.setdefault(well, []).append((x, y))

    # the block's own ring, and each port's strap to its edge
    inner = stack.own_ring(cell, spec, placed_rows)
    bottom = inner[1] - guard_ring.WIDTH["ptap"]
    top = inner[3] + guard_ring.WIDTH["ptap"]
    used = stack.used_nets(placed)
    edges = {net: (top if net in TOP_PORTS else bottom) for net in spec["ports"]
             if net not in ("VDD", "VSS") and net in pads}
    stack.straps(cell, pads, edges)
    bar = stack.vdd_bar(cell, placed_rows, low=bottom)
    if bar is not None:
        kit.label(cell, "Metal2", "VDD", bar[0], bottom + EDGE)

    # a gate on VDD (MRB's) has a column, joined to the bar on Metal2 below the rows
    if "VDD" in pads:
        if bar is None:
            raise ValueError(f"{spec['name']}: a gate sits on VDD, but no row's ntap ring is at VDD to join it to")
        x, y = pads["VDD"][0][0], inner[1] + stack.MARGIN / 2
        kit.box(cell, "Metal3", x - kit.TRACK / 2, y, x + kit.TRACK / 2, max(p[1] for p in pads["VDD"]))
        kit.via(cell, "Metal2", x, y)
        kit.box(cell, "Metal2", x, y - kit.TRACK / 2, bar[0], y + kit.TRACK / 2)

    # ports labelled at their edge, internal nets at a pad; the own checks
    # find each matched device by its nets
    for net in list(spec["ports"]) + list(spec["nets"]):
        if net in ("VDD", "VSS") or net not in used:
            continue
        if net not in pads:
            raise ValueError(f"{spec['name']}: net {net} is drawn nowhere")
        if net in edges:
            end = edges[net]
            kit.label(cell, "Metal3", net, pads[net][0][0], end - EDGE if end == top else end + EDGE)
        else:
            kit.label(cell, "Metal3", net, *pads[net][0])
    return cell
