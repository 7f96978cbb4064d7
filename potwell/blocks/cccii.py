# ---------------------------------------------------------------------------
# cccii.py   the conveyor: loop pairs, Z mirrors, ISS source and sink
# ---------------------------------------------------------------------------

# Six rows stacked from the bottom on the block's port columns: the ISS
# sink, the bottom Z mirror, the nmos pair (M1, M2), the pmos pair (M5, M6),
# the top Z mirror and the ISS source. The block has no orientation of its
# own: the amplifier places it twice, the second mirrored about its vertical
# axis.

from potwell.blocks import stack
from potwell.primitives import kit
from potwell.primitives.row import DUMMY

# the port columns, left to right
COLUMNS = ("Y", "X", "Z", "A", "B", "ZT", "ZB", "PB", "NB")

# rows from the bottom: matched groups, and lone devices each in a row of its own
ROWS = {"MSNK": ("MSNK",), "z_bottom": None, "conveyor_n": None, "conveyor_p": None, "z_top": None,
        "MSRC": ("MSRC",)}


# ------------------------------------------------------------------ checks --

def rows_of(spec):
    """Each row's group, its finger order and finger width, checked before any drawing."""
    return stack.rows_of(spec, ROWS, "conveyor", kinds=("pair", "mirror"))


# ---------------------------------------------------------------- drawing --

def build(layout, spec):
    cell = layout.create_cell(spec["name"])
    placed = rows_of(spec)
    placed_rows, pads, _ = stack.stack(layout, cell, spec, placed, COLUMNS)
    stack.straps(cell, pads)

    # VDD labelled on the bar at its lowest via
    bar = stack.vdd_bar(cell, placed_rows)
    if bar is not None:
        kit.label(cell, "Metal2", "VDD", *bar)
    stack.own_ring(cell, spec, placed_rows)

    # ports and internal nets labelled in the top cell; the own checks find
    # each matched device by its nets. A net that no device of the drawn rows
    # holds any more is left unlabelled, and LVS judges the port.
    used = stack.used_nets(placed)
    for net in list(spec["ports"]) + list(spec["nets"]):
        if net in ("VDD", "VSS") or net not in used:
            continue
        if net not in pads:
            raise ValueError(f"{spec['name']}: net {net} is drawn nowhere")
        kit.label(cell, "Metal3", net, *pads[net][0])
    return cell
