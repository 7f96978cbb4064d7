# ---------------------------------------------------------------------------
# netlist.py   writes each cell's SPICE schematic from the sizing file
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

import jinja2

from potwell import sizing

TEMPLATES = pathlib.Path(__file__).with_name("templates")

ABOUT = {
    "guard_ring":    "guard ring test instance around one device",
    "cc_pair":       "common-centroid pair test instance",
    "mirror":        "interdigitated current mirror test instance",
    "triode_pair":   "matched triode-resistor pair test instance",
    "binary_mirror": "binary-weighted mirror array test instance",
    "cccii_loop":    "conveyor translinear loop, M1 M2 M5 M6",
    "cccii":         "conveyor with its ISS source, sink and Z mirrors",
    "active_res":    "matched triode-resistor pair",
    "bias_gen":      "beta-multiplier reference, start-up, DAC and distribution",
    "ccia":          "current-conveyor instrumentation amplifier",
}


def render(cell):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("cell.spice.j2").render(cell=cell, about=ABOUT[cell["generator"]])


def write(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        path = folder / f"{name}.spice"
        path.write_text(render(cell))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the cells' SPICE schematics")
    parser.add_argument("--sizing", default=str(sizing.SIZING))
    parser.add_argument("--out", default="cells")
    args = parser.parse_args(argv)
    try:
        cells = sizing.load(args.sizing)
    except sizing.SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    write(cells, pathlib.Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
