# ---------------------------------------------------------------------------
# extraction_report.py   the drawn blocks' bench figures on the schematic,
#                        extracted with C alone and with R and C
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from potwell.analysis import common, signoff_sim
from potwell.analysis.common import CONFIG, CORNERS, ROOT, StudyError

C_CONFIG = pathlib.Path("build") / "extraction" / "ccia_c.toml"

# bench, figures, and the absolute move under which a figure near zero is not judged
BENCHES = {
    "conveyor": {"ix_ratio": 0.0, "iz_ratio": 0.0, "rx_kohm": 0.0, "x_offset_mv": 0.05, "bw_mhz": 0.0},
    "resistor": {"ra_kohm": 0.0},
    "reference": {"iref_ua": 0.0, "iss_0_ua": 0.0, "iss_8_ua": 0.0, "iss_15_ua": 0.0, "rb_drop_mv": 0.0},
}
LIMIT = 0.10   # a move beyond 10% is explained

PARASITICS = re.compile(r"^parasitics\s*=.*$", re.M)


def c_only(config_text):
    """The sign-off configuration with its parasitics line removed: C alone."""
    if len(PARASITICS.findall(config_text)) != 1:
        raise StudyError("the configuration must hold one parasitics line to take out")
    return PARASITICS.sub("", config_text)


def move(schematic, extracted, floor):
    """Relative move of a figure, or None when both lie within the floor of zero."""
    if abs(schematic) <= floor and abs(extracted) <= floor:
        return None
    if schematic == 0:
        raise StudyError("a figure of zero on the schematic has no relative move")
    return extracted / schematic - 1


def cause(schematic, c_value, rc_value, floor):
    """Which parasitic moves a figure: C where C alone moves it most of the way, else R."""
    total = rc_value - schematic
    if abs(total) <= floor:
        return "none"
    return "C" if abs(c_value - schematic) >= 0.5 * abs(total) else "R"


def run(out):
    out = pathlib.Path(out)
    (ROOT / C_CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / C_CONFIG).write_text(c_only((ROOT / CONFIG).read_text()))
    found = {}
    for bench, names in BENCHES.items():
        for view, config, schematic in (("schematic", CONFIG, True), ("c", C_CONFIG, False),
                                        ("rc", CONFIG, False)):
            folder = simulate(bench, out / f"{bench}_{view}", config, schematic)
            found[(bench, view)] = common.corners_of(folder, bench, list(names))
    return found


def simulate(bench, out, config, schematic):
    return signoff_sim.simulate(bench, out, samples=0 if schematic else None, config=config, schematic=schematic)


def report(found):
    lines = ["# Drawn blocks: schematic against extraction", "",
             "Made by python -m potwell.analysis.extraction_report (make extraction): signoff sim of the conveyor, "
             "resistor and reference benches on the schematics (--schematic), on the netlists extracted with C alone (the "
             "configuration without its parasitics line) and with R and C (signoff/ccia.toml). A move is the "
             "R and C figure over the schematic's; the cause is C where C alone makes half the move or more, "
             "else R.", ""]
    flagged = []
    for bench, names in BENCHES.items():
        lines += [f"## {bench}", "", "| figure | corner | schematic | C | R and C | move | cause |",
                  "|---|---|---|---|---|---|---|"]
        for name, floor in names.items():
            for corner in CORNERS:
                s = found[(bench, "schematic")][corner][name]
                c = found[(bench, "c")][corner][name]
                rc = found[(bench, "rc")][corner][name]
                shift = move(s, rc, floor)
                text = "within the floor" if shift is None else f"{100 * shift:+.2f}%"
                why = cause(s, c, rc, floor)
                lines.append(f"| {name} | {corner} | {s:.5g} | {c:.5g} | {rc:.5g} | {text} | {why} |")
                if shift is not None and abs(shift) > LIMIT:
                    flagged.append(f"{bench} {name} at {corner}: {100 * shift:+.1f}% ({why})")
        lines.append("")
    lines += ["## Moves beyond 10%", ""] + ([f"- {line}" for line in flagged] or ["None."])
    return "\n".join(lines) + "\n", flagged


def main(argv=None):
    parser = argparse.ArgumentParser(description="the drawn blocks' figures, schematic against extraction")
    parser.add_argument("--out", default="build/extraction")
    args = parser.parse_args(argv)
    try:
        text, flagged = report(run(args.out))
    except StudyError as problem:
        print(f"extraction_report: {problem}", file=sys.stderr)
        return 1
    return common.write_report(pathlib.Path(args.out) / "report.md", text, "extraction_report")


if __name__ == "__main__":
    sys.exit(main())
