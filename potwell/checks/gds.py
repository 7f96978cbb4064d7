# ---------------------------------------------------------------------------
# gds.py   layout reading and command line of the own checks
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

from potwell import sizing


class LayoutError(Exception):
    """A layout file is missing, garbled or lacks its cell."""


# ----------------------------------------------------------------- reading --

def read(path, name, error=LayoutError):
    """The layout in path and its top cell called name; error is raised otherwise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path}: {str(problem).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path} holds no cell {name}")
    if not cell.is_top():
        raise error(f"{name} is not the top cell of {path}")
    return layout, cell


def flat(layout, top, layer):
    """The shapes of one layer (a (layer, datatype) pair) over the whole hierarchy of top."""
    index = layout.find_layer(*layer)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def top_texts(layout, top, layer):
    """The texts of one layer drawn in top itself, not in its subcells."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


# ------------------------------------------------------------ command line --

class Parser(argparse.ArgumentParser):
    """The options of an own check; a wrong option fails with exit code 1, as a failed check does."""

    def __init__(self, tag, description):
        super().__init__(description=description)
        self.tag = tag
        self.add_argument("--gds", required=True, help="folder holding {cell}.gds")
        self.add_argument("--cells", help="comma-separated cells, default every drawn cell of the sizing file")
        self.add_argument("--sizing", default=str(sizing.SIZING), help="sizing file")

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.tag}: {message}", file=sys.stderr)
        sys.exit(1)


def command(argv, tag, description, check, error, declared=True,
            unknown="not a cell of the sizing file", sizing_prefix=""):
    """Run one own check on the picked cells and print its lines; returns the exit code.

    check(folder, name, spec) returns the cell's lines as (text, failed) and
    raises error when the cell cannot be checked. A check that needs no
    declaration (declared False) reads the sizing file only to list cells
    and to find those without a layout.
    """
    args = Parser(tag, description).parse_args(argv)

    # cells
    try:
        cells = sizing.load(args.sizing)
    except sizing.SizingError as problem:
        print(f"{tag}: {sizing_prefix}{problem}")
        return 1
    picked = list(cells) if args.cells is None else [name for name in args.cells.split(",") if name]
    names = [name for name in picked if args.cells is not None or cells[name]["drawn"]]
    if not names:
        print(f"{tag}: no cells to check")
        return 1

    # lines of each cell
    failed = 0
    for name in picked:
        if name not in names:
            print(f"{name}: not checked, it has no layout (schematic only, drawn = false)")
            continue
        if declared and name not in cells:
            lines = [(f"{tag}: {name}: {unknown}", True)]
        elif name in cells and not cells[name]["drawn"]:
            lines = [(f"{tag}: {name}: schematic only (drawn = false), so there is no layout to check", True)]
        else:
            try:
                lines = check(args.gds, name, cells.get(name))
            except error as problem:
                lines = [(f"{tag}: {name}: {problem}", True)]
        for text, failure in lines:
            print(text)
            failed += failure
    if failed:
        print(f"{tag}: {plural(failed, 'failure')} in {plural(len(names), 'listed cell')}")
        return 1
    return 0
