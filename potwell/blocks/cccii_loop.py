# ---------------------------------------------------------------------------
# cccii_loop.py   conveyor translinear loop, two matched pairs
# ---------------------------------------------------------------------------

# The nmos pair (M1, M2) sits below the pmos pair (M5, M6). Both pairs give Y
# and X the first two port columns, so one Metal3 strap each joins them. The
# loop's own ptap ring encloses both pair cells.

from potwell.primitives import cc_pair, guard_ring, kit

STACK_GAP = 1.0   # ring to ring between the pairs
MARGIN    = 1.0   # pair rings to the loop's own ring
JOINED    = ("Y", "X")


def _pair(layout, group):
    cell = layout.create_cell(group["name"])
    ports, outer, ring_labels = cc_pair.draw(cell, group, columns=JOINED)
    return cell, ports, outer, ring_labels


def build(layout, spec):
    cell = layout.create_cell(spec["name"])
    groups = {group["type"]: group for group in spec["groups"]}
    if set(groups) != {"nmos", "pmos"}:
        raise ValueError(f"{spec['name']}: the loop needs one nmos and one pmos group")

    # pairs
    n_cell, n_ports, n_outer, n_labels = _pair(layout, groups["nmos"])
    p_cell, p_ports, p_outer, p_labels = _pair(layout, groups["pmos"])
    for net in JOINED:
        if net not in n_ports or net not in p_ports:
            raise ValueError(f"{spec['name']}: net {net} must be on both pairs")

    # pmos pair above, its joined columns over the nmos pair's
    dx = n_ports[JOINED[0]][0] - p_ports[JOINED[0]][0]
    dy = n_outer[3] + STACK_GAP - p_outer[1]
    kit.place(cell, n_cell, 0.0, 0.0)
    kit.place(cell, p_cell, dx, dy)
    moved = lambda point: (point[0] + dx, point[1] + dy)
    p_ports = {net: moved(point) for net, point in p_ports.items()}
    p_labels = {net: moved(point) for net, point in p_labels.items()}
    p_outer = (p_outer[0] + dx, p_outer[1] + dy, p_outer[2] + dx, p_outer[3] + dy)

    # straps for the joined nets
    for net in JOINED:
        (x, y_low), (_, y_high) = n_ports[net], p_ports[net]
        kit.box(cell, "Metal3", x - kit.TRACK / 2, y_low, x + kit.TRACK / 2, y_high)

    # own ring, tied to the pairs' ptap rings on Metal1
    inner = (min(n_outer[0], p_outer[0]) - MARGIN, n_outer[1] - MARGIN,
             max(n_outer[2], p_outer[2]) + MARGIN, p_outer[3] + MARGIN)
    guard_ring.rings(cell, spec["rings"], inner)
    for outer in (n_outer, p_outer):
        middle = (outer[1] + outer[3]) / 2
        kit.box(cell, "Metal1", inner[0] - 0.4, middle - 0.4, outer[0] + 0.4, middle + 0.4)

    # ports in the top cell
    for net, point in list(n_ports.items()) + list(p_ports.items()):
        if net in JOINED and point in p_ports.values():
            continue
        kit.label(cell, "Metal3", net, *point)
    kit.label(cell, "Metal1", "VDD", *p_labels["VDD"])
    missing = set(spec["ports"]) - set(n_ports) - set(p_ports) - {"VDD", "VSS"}
    if missing:
        raise ValueError(f"{spec['name']}: ports {', '.join(sorted(missing))} are drawn nowhere")
    return cell
