# ---------------------------------------------------------------------------
# active_res.py   the active resistor: the triode pair in its own ring
# ---------------------------------------------------------------------------

# The triode pair is drawn by its primitive in a cell of its own, and the
# block's own ptap ring encloses it, tied to the pair's ptap ring on Metal1.
# Ports are labelled on the pair's Metal3 pads in the top cell.

from potwell.primitives import cc_pair, guard_ring, kit, triode_pair

MARGIN = 1.0   # the pair's ring to the block's own ring


def build(layout, spec):
    cell = layout.create_cell(spec["name"])
    if len(spec["groups"]) != 1 or spec["devices"]:
        raise ValueError(f"{spec['name']}: the active resistor is one triode group and no lone device")
    group = spec["groups"][0]

    # parameters, before anything is drawn
    try:
        kit.grid_width(group["finger_w"])
        triode_pair.check(group)
        triode_pair.pattern(group["devices"][0]["fingers"], group["dummies"])
    except ValueError as problem:
        raise ValueError(f"{spec['name']}, {group['name']}: {problem}") from None

    child = layout.create_cell(f"{spec['name']}_{group['name']}")
    ports, outer, _ = cc_pair.draw(child, group)
    kit.place(cell, child, 0.0, 0.0)

    inner = (outer[0] - MARGIN, outer[1] - MARGIN, outer[2] + MARGIN, outer[3] + MARGIN)
    guard_ring.rings(cell, spec["rings"], inner)
    middle = (outer[1] + outer[3]) / 2
    kit.box(cell, "Metal1", inner[0] - 0.4, middle - 0.4, outer[0] + 0.4, middle + 0.4)

    for net in spec["ports"]:
        if net == "VSS":
            continue
        if net not in ports:
            raise ValueError(f"{spec['name']}: port {net} is drawn nowhere")
        kit.label(cell, "Metal3", net, *ports[net])
    return cell
