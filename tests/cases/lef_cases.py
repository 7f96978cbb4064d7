# ---------------------------------------------------------------------------
# lef_cases.py   drawn cells for the LEF writer
# ---------------------------------------------------------------------------

# Two pins and a wire: INP on a Metal1 pad, OUTP on a Metal2 pad, and an
# unlabelled Metal1 wire whose ends lie off the 5 nm grid, so the outline
# must be snapped out on both sides.

import klayout.db as db

from potwell.primitives.kit import LAYERS

NAME   = "case"
PORTS  = ["INP", "OUTP"]
INP    = ("Metal1", 0.0, 0.0, 2.0, 0.5)
OUTP   = ("Metal2", 0.0, 2.0, 3.0, 2.5)
WIRE   = ("Metal1", -1.003, 4.0, 10.002, 4.3)
SNAPPED = (-1.005, 0.0, 10.005, 4.3)   # the outline on the 5 nm grid
LABELS = [("INP", "Metal1", 1.0, 0.25), ("OUTP", "Metal2", 1.5, 2.25)]


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def label(cell, text, metal, x, y):
    index = cell.layout().layer(*LAYERS[metal + ".text"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


def write(path, labels=LABELS):
    """The case cell with the given labels, as (text, metal, x, y) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)
    for shape in (INP, OUTP, WIRE):
        box(cell, *shape)
    for text, metal, x, y in labels:
        label(cell, text, metal, x, y)
    layout.write(str(path))
    return path
