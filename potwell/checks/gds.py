# ---------------------------------------------------------------------------
# gds.py   reads a cell's layout for the own checks
# ---------------------------------------------------------------------------

import pathlib

import klayout.db as db


class LayoutError(Exception):
    """A layout file is missing, garbled or lacks its cell."""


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
