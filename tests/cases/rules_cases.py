# ---------------------------------------------------------------------------
# rules_cases.py   drawn cells for LU.b and wide-metal spacing
# ---------------------------------------------------------------------------

# Every case holds a substrate tie: a 2 um square of Activ over pSD at the
# origin with one contact under a small Metal1 pad, so that both layers the
# rules need are present. Metal cases are drawn from x = 100 um, far from
# the tie's pad.

import klayout.db as db

from potwell.primitives.kit import LAYERS


TIE   = (0.0, 0.0, 2.0, 2.0)
FAR   = 100.0   # x of the metal cases


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def tie(cell, x0, y0, x1, y1, contact=True):
    """p+ Activ outside NWell; a substrate tie only with its contact."""
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if contact:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, "Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def write(path, name, shapes, with_tie=True):
    """A top cell name holding the tie and shapes, as (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if with_tie:
        tie(cell, *TIE)
    for layer, *corners in shapes:
        if layer == "tie":
            tie(cell, *corners, contact=False)
        else:
            box(cell, layer, *corners)
    layout.write(str(path))
    return path


# -------------------------------------------------------------------- LU.b --

def nplus_right(reach, y0=0.5, y1=1.5):
    """An N+ box right of the tie whose far edge lies reach um from the tie's right edge."""
    return ("Activ", TIE[2] + 2.0, y0, TIE[2] + reach, y1)


def nplus_diagonal(dx, dy):
    """An N+ box up and right of the tie whose far corner lies dx, dy from the tie's corner."""
    return ("Activ", TIE[2] + 1.0, TIE[3] + 1.0, TIE[2] + dx, TIE[3] + dy)


# -------------------------------------------------------------- wide metal --

def wide_pair(layer, width, space, run, length=None, other=None):
    """A wide line of width at y below 0 and a neighbour line space above it over run.

    The wide line runs from FAR to FAR + length; the neighbour, other wide
    (default the least legal width of the layer), is centred on it.
    """
    length = length if length is not None else max(5.0, run + 4.0)
    other = other if other is not None else {"Metal1": 0.16, "TopMetal2": 2.0}.get(layer, 0.2)
    start = FAR + (length - run) / 2
    return [(layer, FAR, -width, FAR + length, 0.0),
            (layer, start, space, start + run, space + other)]
