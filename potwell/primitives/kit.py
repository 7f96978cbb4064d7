# ---------------------------------------------------------------------------
# kit.py   SG13G2 layers, PCells, vias and labels
# ---------------------------------------------------------------------------

try:
    import pya
except ImportError:  # outside klayout: the PyPI module, which has no kit PCells
    import klayout.db as pya

# ------------------------------------------------------------------ layers --

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "nSD.block":   (7, 21),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.text": (50, 25),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "Metal5.text": (67, 25),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

UM = 1000  # database units per micrometre

# ------------------------------------------------------------ design rules --

CONT          = 0.16
CONT_SPACE    = 0.18
POLY_ENC_CONT = 0.07
CONT_TO_ACTIV = 0.14
M1_WIDTH      = 0.16
M1_SPACE      = 0.18
VIA           = 0.19
VIA_SPACE     = 0.22
VIA_END       = 0.05
MN_WIDTH      = 0.20
MN_SPACE      = 0.21
TRACK         = 0.30   # Metal2 and Metal3 wire width used throughout
TRACK_PITCH   = 0.70   # wider than Mn.e needs beside a 0.3 um wire


def um(value):
    return int(round(value * UM))


def new_layout():
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """A rectangle in micrometres on a named layer."""
    layout = cell.layout()
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    shape = pya.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def label(cell, metal, text, x, y):
    """A net label on a metal's label layer, with a patch of that metal under it."""
    box(cell, metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(pya.Text(text, um(x), um(y)))


# ------------------------------------------------------------------ pcells --

def pcell(layout, name, **params):
    """A cell of the kit's SG13_dev library; sizes go in as strings."""
    values = {key: (f"{value:.3f}u" if isinstance(value, float) else value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} did not load: is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def place(cell, child, x, y, mirror=False):
    trans = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
    cell.insert(pya.CellInstArray(child.cell_index(), trans))


# -------------------------------------------------------------------- vias --

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def via(cell, lower, x, y, width=TRACK, height=TRACK):
    """Via1 to Via4 (lower Metal1 to Metal4) centred at (x, y), with landing pads."""
    if lower not in METALS[:-1]:
        raise ValueError(f"no via above {lower}")
    level = METALS.index(lower) + 1
    cut, upper = f"Via{level}", METALS[level]
    half = VIA / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    pad_x = max(width, VIA + 2 * VIA_END) / 2
    pad_y = max(height, VIA + 2 * VIA_END) / 2
    box(cell, lower, x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    # pads above Metal2 stand upright, long enough for Mn.d (0.144 um2)
    upper_y = max(pad_y, 0.3) if level >= 2 else pad_y
    box(cell, upper, x - pad_x, y - upper_y, x + pad_x, y + upper_y)


def stack(cell, lower, upper, x, y):
    """Vias from one metal up to another at (x, y)."""
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(cell, metal, x, y)


# ----------------------------------------------------------------- fingers --

class Finger:
    """Where one single-gate device lies in its parent, in um."""

    def __init__(self, x, y, width, source, drain, gate, pad, active):
        self.x, self.y, self.width = x, y, width
        self.source, self.drain, self.gate, self.pad, self.active = source, drain, gate, pad, active


def boxes(child, name):
    index = layer(child.layout(), name)
    region = pya.Region(child.begin_shapes_rec(index)).merged()
    return sorted(([b.left / UM, b.bottom / UM, b.right / UM, b.top / UM] for b in (p.bbox() for p in region.each())), key=lambda b: b[0])


PAD_LOW  = 0.21   # gate pad above the channel: Metal1 spacing to the strips
PAD_HIGH = 0.47
POLY_TOP = 0.49


def finger(cell, kind, w, l, x, y):
    """One gate of an hv device at (x, y), with its gate contact above the channel.

    The kit's PCell draws no gate contact, so a poly landing, one contact and a
    Metal1 pad are added above the active area. Returns a Finger whose source
    is the left Metal1 strip and whose drain is the right one.
    """
    child = pcell(cell.layout(), {"nmos": "nmosHV", "pmos": "pmosHV"}[kind], w=w, l=l, ng="1")
    place(cell, child, x, y)
    strips = boxes(child, "Metal1")
    poly = boxes(child, "GatPoly")
    active = boxes(child, "Activ")
    if len(strips) != 2 or len(poly) != 1 or len(active) != 1:
        raise RuntimeError(f"unexpected {kind} PCell at w={w} l={l}: {len(strips)} strips, {len(poly)} gates")
    shift = lambda b: [b[0] + x, b[1] + y, b[2] + x, b[3] + y]
    source, drain, gate, active = shift(strips[0]), shift(strips[1]), shift(poly[0]), shift(active[0])

    # gate landing, contact and pad
    centre = (gate[0] + gate[2]) / 2
    half = max(l, CONT + 2 * POLY_ENC_CONT) / 2
    top = active[3]
    box(cell, "GatPoly", centre - half, top, centre + half, top + POLY_TOP)
    box(cell, "Cont", centre - CONT / 2, top + 0.26, centre + CONT / 2, top + 0.26 + CONT)
    pad = [centre - half, top + PAD_LOW, centre + half, top + PAD_HIGH]
    box(cell, "Metal1", *pad)
    return Finger(x, y, active[2] - active[0], source, drain, gate, pad, active)


# -------------------------------------------------------------------- grid --

GRID = 0.01   # drawn widths sit on the 10 nm grid


def grid_width(width):
    """A finger width, which must sit on the 10 nm grid."""
    if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0 \
            or abs(width / GRID - round(width / GRID)) > 1e-6:
        raise ValueError(f"finger width {width!r} um is not on the {GRID * 1000:g} nm grid")
    return width
