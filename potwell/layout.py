# ---------------------------------------------------------------------------
# layout.py   writes every cell's GDS under klayout -zz
# ---------------------------------------------------------------------------

# Run as: klayout -zz -r potwell/layout.py -rd out=build/gds [-rd cells=a,b]
# with KLAYOUT_PATH set to the kit's klayout folder and the project on
# PYTHONPATH.

import importlib
import os
import pathlib
import sys

# klayout's own Python does not read PYTHONPATH, so the project root comes first
sys.path.insert(0, os.getcwd())

from potwell import sizing
from potwell.primitives import kit

MODULES = {
    "guard_ring":    "potwell.primitives.guard_ring",
    "cc_pair":       "potwell.primitives.cc_pair",
    "mirror":        "potwell.primitives.mirror",
    "triode_pair":   "potwell.primitives.triode_pair",
    "binary_mirror": "potwell.primitives.binary_mirror",
    "cccii_loop":    "potwell.blocks.cccii_loop",
    "cccii":         "potwell.blocks.cccii",
    "active_res":    "potwell.blocks.active_res",
    "bias_gen":      "potwell.blocks.bias_gen",
    "ccia":          "potwell.blocks.ccia",
}


def write(name, cells, folder):
    generator = cells[name]["generator"]
    if generator not in MODULES:
        raise SystemExit(f"layout: {name}: no generator draws a {generator} cell; set drawn = false until one does")
    layout = kit.new_layout()
    module = importlib.import_module(MODULES[generator])
    if getattr(module, "PLACES_BLOCKS", False):
        # a cell of placed blocks reads their GDS, written earlier in this run or before
        top = module.build(layout, cells[name], folder, cells)
    else:
        top = module.build(layout, cells[name])
    for other in list(layout.each_cell()):
        if other.is_top() and other.cell_index() != top.cell_index():
            raise RuntimeError(f"{name}: stray top cell {other.name}")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path}")


def selection(cells, wanted):
    """The cells to draw, and a line for each undrawn cell left out.

    Without wanted cells every drawn cell is picked; a wanted cell that is
    unknown or undrawn ends the run.
    """
    if not wanted:
        notes = [f"layout: {name} is schematic only (drawn = false), so no GDS is written"
                 for name, cell in cells.items() if not cell["drawn"]]
        # cells that place other cells come after every cell they could place
        drawn = [name for name, cell in cells.items() if cell["drawn"]]
        return sorted(drawn, key=lambda name: bool(cells[name].get("instances"))), notes
    for name in wanted:
        if name not in cells:
            raise SystemExit(f"layout: no cell {name} in the sizing file")
        if not cells[name]["drawn"]:
            raise SystemExit(f"layout: {name} is schematic only (drawn = false), so it has no layout to write")
    return list(wanted), []


def main():
    folder = pathlib.Path(globals().get("out", "build/gds"))
    folder.mkdir(parents=True, exist_ok=True)
    cells = sizing.load()
    names, notes = selection(cells, [name for name in globals().get("cells", "").split(",") if name])
    for note in notes:
        print(note)
    for name in names:
        write(name, cells, folder)


# klayout -r runs the script as __main__; the tests import it for its selection
if __name__ == "__main__":
    try:
        main()
    except sizing.SizingError as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
