# ---------------------------------------------------------------------------
# lef.py   writes a drawn cell's LEF abstract from its GDS
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import klayout.db as db

from potwell import sizing
from potwell.checks import gds
from potwell.primitives import kit

# the kit's LEF names its metals as kit.LAYERS does
METALS = kit.METALS + ("TopMetal1", "TopMetal2")
GRID   = 0.005   # um, MANUFACTURINGGRID of the kit's technology LEF

# direction and use of each pin, from the amplifier's pin table
PINS    = {
    "VDD":  ("INOUT",  "POWER"),
    "VSS":  ("INOUT",  "GROUND"),
    "OUTP": ("OUTPUT", "SIGNAL"),
    "OUTN": ("OUTPUT", "SIGNAL"),
}
DEFAULT = ("INPUT", "SIGNAL")


class LefError(Exception):
    """The layout cannot be abstracted: missing, unlabelled or a label off its metal."""


# ----------------------------------------------------------------- reading --

def metal(layout, top, name):
    """One metal over the whole hierarchy, merged into its separate pieces."""
    return gds.flat(layout, top, kit.LAYERS[name]).merged()


def labels(layout, top, name):
    """The texts drawn in the top cell on a metal's label layer, as (text, point)."""
    layer = kit.LAYERS.get(name + ".text")
    if layer is None:
        return []
    return [(text.string, db.Point(text.x, text.y)) for text in gds.top_texts(layout, top, layer).each()]


def piece_under(region, point):
    """The merged piece that holds point, on its edge included; None off the metal."""
    for polygon in region.each():
        if polygon.inside(point):
            return polygon
    return None


def outline(top, grid):
    """The cell's bounding box in database units, snapped out to the grid."""
    box = top.bbox()
    if box.empty():
        raise LefError(f"{top.name} holds no shapes")
    return db.Box(math.floor(box.left / grid) * grid, math.floor(box.bottom / grid) * grid,
                  math.ceil(box.right / grid) * grid, math.ceil(box.top / grid) * grid)


# ---------------------------------------------------------------- abstract --

class Abstract:
    """What the LEF holds: the outline, each pin's pieces and the other metal, in database units."""

    def __init__(self, name, dbu, box, pins, obstructions):
        self.name, self.dbu, self.box = name, dbu, box
        self.pins, self.obstructions = pins, obstructions


def abstract(path, name, ports):
    """The abstract of cell name in the GDS at path, with a pin for each of ports."""
    layout, top = gds.read(path, name, LefError)
    grid = round(GRID / layout.dbu)
    if abs(grid * layout.dbu - GRID) > 1e-9:
        raise LefError(f"{path}: database unit {layout.dbu} um does not divide the {GRID} um grid")

    # pins from the top cell's labels
    regions = {metal_name: metal(layout, top, metal_name) for metal_name in METALS}
    pins = {}
    for metal_name, region in regions.items():
        for text, point in labels(layout, top, metal_name):
            if text not in ports:
                raise LefError(f"{name}: the label {text} on {metal_name} names no port of {name}")
            piece = piece_under(region, point)
            if piece is None:
                where = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
                raise LefError(f"{name}: the label {text} at {where} lies on no {metal_name}")
            found = pins.setdefault(text, [])
            if (metal_name, piece) not in found:
                found.append((metal_name, piece))
    missing = [port for port in ports if port not in pins]
    if missing:
        noun = "pin" if len(missing) == 1 else "pins"
        raise LefError(f"{name}: no label in the top cell for the {noun} {', '.join(missing)}")

    # every other piece of metal
    obstructions = {}
    for metal_name, region in regions.items():
        taken = db.Region([piece for found in pins.values() for layer, piece in found if layer == metal_name])
        rest = region - taken
        if not rest.is_empty():
            obstructions[metal_name] = rest
    ordered = {port: pins[port] for port in ports}
    return Abstract(name, layout.dbu, outline(top, grid), ordered, obstructions)


# ----------------------------------------------------------------- writing --

def number(value, dbu):
    """A length in database units as micrometres, without trailing zeros."""
    text = f"{round(value * dbu, 6):.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def shapes(polygons, dbu, indent):
    """RECT lines (POLYGON where a part is no box) of polygons, sorted."""
    lines = []
    for polygon in polygons:
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = part.bbox()
            if db.SimplePolygon(box) == part:
                values = (box.left, box.bottom, box.right, box.top)
                lines.append((0, values, "RECT " + " ".join(number(v, dbu) for v in values)))
            else:
                values = tuple(c for p in part.each_point() for c in (p.x, p.y))
                lines.append((1, values, "POLYGON " + " ".join(number(v, dbu) for v in values)))
    return [f"{indent}{text} ;" for _, _, text in sorted(lines)]


def render(cell, source):
    """The LEF text of an abstract; source names the GDS in the first line."""
    dbu, box = cell.dbu, cell.box
    lines = [
        f"# generated by potwell/views/lef.py from {source}; do not edit, run make lef",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        f"  ORIGIN {number(-box.left, dbu)} {number(-box.bottom, dbu)} ;",
        f"  SIZE {number(box.width(), dbu)} BY {number(box.height(), dbu)} ;",
    ]

    # pins
    for pin, found in cell.pins.items():
        direction, use = PINS.get(pin, DEFAULT)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal_name in METALS:
            pieces = [piece for layer, piece in found if layer == metal_name]
            if pieces:
                lines.append(f"      LAYER {metal_name} ;")
                lines += shapes(pieces, dbu, "        ")
        lines += ["    END", f"  END {pin}"]

    # obstructions
    if cell.obstructions:
        lines.append("  OBS")
        for metal_name, region in cell.obstructions.items():
            lines.append(f"    LAYER {metal_name} ;")
            lines += shapes(region.each(), dbu, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, name, ports, out, source=None):
    """Write the LEF of cell name in the GDS at path to out."""
    text = render(abstract(path, name, ports), source or str(path))
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ------------------------------------------------------------ command line --

def main(argv=None):
    parser = argparse.ArgumentParser(description="write a drawn cell's LEF abstract from its GDS")
    parser.add_argument("--gds", required=True, help="the cell's GDS")
    parser.add_argument("--cell", default="ccia")
    parser.add_argument("--out", required=True)
    parser.add_argument("--sizing", default=str(sizing.SIZING))
    args = parser.parse_args(argv)
    try:
        cells = sizing.load(args.sizing)
        if args.cell not in cells:
            raise LefError(f"{args.cell} is no cell of the sizing file")
        out = write(args.gds, args.cell, cells[args.cell]["ports"], args.out)
    except (sizing.SizingError, LefError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
