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
}


def write(name, cells, folder):
    layout = kit.new_layout()
    module = importlib.import_module(MODULES[cells[name]["generator"]])
    top = module.build(layout, cells[name])
    for other in list(layout.each_cell()):
        if other.is_top() and other.cell_index() != top.cell_index():
            raise RuntimeError(f"{name}: stray top cell {other.name}")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path}")


def main():
    folder = pathlib.Path(globals().get("out", "build/gds"))
    folder.mkdir(parents=True, exist_ok=True)
    cells = sizing.load()
    wanted = [name for name in globals().get("cells", "").split(",") if name] or list(cells)
    for name in wanted:
        if name not in cells:
            raise SystemExit(f"layout: no cell {name} in the sizing file")
        write(name, cells, folder)


try:
    main()
except sizing.SizingError as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
