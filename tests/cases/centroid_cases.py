# ---------------------------------------------------------------------------
# centroid_cases.py   rows of drawn MOS fingers for the centroid check
# ---------------------------------------------------------------------------

# A finger is an Activ box crossed by one GatPoly gate, with a contact and a
# Metal1 strip on each side and a gate contact above the channel. Each strip
# and pad carries its net's label on Metal1 (8/25) in the cell, so equal
# names make one net for the check. A row's letters name its fingers, and
# "D" is a dummy with gate, source and drain on the body rail. A strip whose
# net is None carries no label, so it stands on a net of its own.

import pathlib

import klayout.db as db

from potwell.primitives.kit import LAYERS

TEXT = {metal: LAYERS[f"{metal}.text"] for metal in ("Metal1", "Metal2", "Metal3")}

SD    = 0.34   # diffusion beside the gate
GAP   = 0.60   # active to active between fingers
W     = 2.0
L     = 0.5
PITCH = L + 2 * SD + GAP   # 1.78 um, gate centre to gate centre
BODY  = {"nmos": "VSS", "pmos": "VDD"}


# ----------------------------------------------------------------- drawing --

def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(cell, net, x, y, metal="Metal1"):
    """A label with a patch of its metal, joined down to Metal1 by vias."""
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if metal in ("Metal2", "Metal3"):
        box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if metal == "Metal3":
        box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    index = cell.layout().layer(*TEXT[metal])
    cell.shapes(index).insert(db.DText(net, x, y))


def finger(cell, kind, x, y, nets, w=W, l=L, metal="Metal1"):
    """One gate centred at x, channel from y to y + w; nets are (g, s, d)."""
    gate, source, drain = nets
    left, right = x - l / 2, x + l / 2
    box(cell, "Activ", left - SD, y, right + SD, y + w)
    box(cell, "GatPoly", left, y - 0.18, right, y + w + 0.6)
    box(cell, "GatPoly", x - 0.15, y + w + 0.3, x + 0.15, y + w + 0.6)
    box(cell, "ThickGateOx", left - SD - 0.3, y - 0.3, right + SD + 0.3, y + w + 0.3)
    if kind == "pmos":
        box(cell, "pSD", left - SD - 0.1, y - 0.1, right + SD + 0.1, y + w + 0.1)

    # gate contact and pad
    box(cell, "Cont", x - 0.08, y + w + 0.37, x + 0.08, y + w + 0.53)
    label(cell, gate, x, y + w + 0.45, metal)

    # source and drain strips
    for net, centre in ((source, left - SD / 2), (drain, right + SD / 2)):
        box(cell, "Cont", centre - 0.08, y + w / 2 - 0.08, centre + 0.08, y + w / 2 + 0.08)
        box(cell, "Metal1", centre - 0.13, y + 0.1, centre + 0.13, y + w - 0.1)
        if net is not None:
            index = cell.layout().layer(*TEXT["Metal1"])
            cell.shapes(index).insert(db.DText(net, centre, y + w / 2))


def tap(cell, kind, x, y):
    """A body tie labelled with its rail: ptap outside, ntap inside an n-well."""
    box(cell, "Activ", x, y, x + 1.0, y + 1.0)
    if kind == "nmos":
        box(cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    label(cell, BODY[kind], x + 0.5, y + 0.5)


def row(cell, kind, order, nets, x=0.0, y=0.0, pitch=PITCH, moves=None, w=W, l=L, metal="Metal1"):
    """Fingers in the order of letters; moves shifts finger i by dx um."""
    moves = moves or {}
    body = BODY[kind]
    places = []
    for index, letter in enumerate(order):
        at = x + index * pitch + moves.get(index, 0.0)
        terminals = (body, body, body) if letter == "D" else nets[letter]
        finger(cell, kind, at, y, terminals, w, l, metal)
        places.append(at)
    return places


def write(path, name, rows, kind="nmos", extra=None):
    """A cell of rows (dicts of row() arguments) with its body tie, written to path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec in rows:
        row(cell, kind, **spec)
    if extra:
        extra(cell)
    bbox = cell.dbbox()
    if kind == "pmos":
        box(cell, "NWell", bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 3.0, bbox.top + 1.0)
        tap(cell, "pmos", bbox.right + 1.0, bbox.bottom)
    else:
        tap(cell, "nmos", bbox.left - 3.0, bbox.bottom)
    path = pathlib.Path(path)
    layout.write(str(path))
    return path


# --------------------------------------------------------------- the specs --

NETS = {letter: (f"G{letter}", f"S{letter}", f"D{letter}") for letter in "ABCE"}
TAIL = dict(NETS, A=("GA", "ST", "DA"), B=("GB", "ST", "DB"))   # sources of A and B on one tail


def group(name, cell, devices, kind="nmos", dummies=1, finger_w=W, nets=NETS):
    """A matched group in the sizing file's form; devices are (name, fingers, letter)."""
    body = BODY[kind]
    return {
        "name": name, "cell": cell, "type": kind, "l": L, "finger_w": finger_w, "dummies": dummies,
        "rings": ["ptap"] if kind == "nmos" else ["ntap", "ptap"],
        "devices": [{"name": device, "fingers": fingers, "g": nets[letter][0], "s": nets[letter][1],
                     "d": nets[letter][2], "b": body} for device, fingers, letter in devices],
    }


def cell(name, *groups):
    return {"name": name, "generator": "cc_pair", "ports": [], "rings": ["ptap"], "groups": list(groups)}


def pair(name="pair", kind="nmos", fingers=(2, 2), dummies=1, nets=NETS):
    """The spec of a cell holding one pair, MA on letter A and MB on letter B."""
    return cell(name, group("g", name, [("MA", fingers[0], "A"), ("MB", fingers[1], "B")], kind, dummies, nets=nets))
