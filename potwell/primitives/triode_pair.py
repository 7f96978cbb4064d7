# ---------------------------------------------------------------------------
# triode_pair.py   matched triode-resistor pair with dummies
# ---------------------------------------------------------------------------

# The pair is two identical long-channel hv nmos devices with a common gate
# (VC) and a common source (REF), each device's W split into its fingers.
# It is drawn as a common-centroid pair (ABBA for two fingers each), so the
# row, tracks, port pads and rings are those of the pair generator.

from potwell.primitives import cc_pair, kit


# ---------------------------------------------------------------- ordering --

def pattern(fingers, dummies):
    """The finger order of two devices of the given fingers each."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"each triode device needs an even number of fingers, not {fingers!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of 0 or more, not {dummies!r}")
    return cc_pair.pattern(fingers, fingers, dummies)


def check(group):
    """The group must be two like nmos devices sharing gate and source."""
    first, second = group["devices"]
    if group["type"] != "nmos":
        raise ValueError(f"{group['name']}: a triode pair is nmos, not {group['type']}")
    if first["fingers"] != second["fingers"]:
        raise ValueError(f"{group['name']}: both devices need the same fingers, not {first['fingers']} and {second['fingers']}")
    if first["g"] != second["g"] or first["s"] != second["s"]:
        raise ValueError(f"{group['name']}: both devices share one gate and one source")
    if first["d"] == second["d"]:
        raise ValueError(f"{group['name']}: both devices drain into {first['d']}")
    if "VSS" in (first["g"], first["s"], first["d"], second["d"]):
        raise ValueError(f"{group['name']}: only the body may sit on VSS")


# ---------------------------------------------------------------- generator --

def build(layout, spec):
    """A test instance: the cell's one pair, with every net labelled."""
    cell = layout.create_cell(spec["name"])
    group = spec["groups"][0]

    # parameters, before anything is drawn
    check(group)
    pattern(group["devices"][0]["fingers"], group["dummies"])

    ports, _, _ = cc_pair.draw(cell, group)
    for net, (x, y) in ports.items():
        kit.label(cell, "Metal3", net, x, y)
    return cell
