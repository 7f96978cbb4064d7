# ---------------------------------------------------------------------------
# extraction_report.py   drawn cells' figures, schematic against extraction
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from potwell.analysis import cmrr_study, common, signoff_sim
from potwell.analysis.common import CONFIG, CORNERS, ROOT, StudyError

C_CONFIG = pathlib.Path("build") / "extraction" / "ccia_c.toml"

# bench, figures, and the absolute move under which a figure near zero is not judged
BENCHES = {
    "conveyor":  {"ix_ratio": 0.0, "iz_ratio": 0.0, "rx_kohm": 0.0, "x_offset_mv": 0.05, "bw_mhz": 0.0},
    "resistor":  {"ra_kohm": 0.0},
    "reference": {"iref_ua": 0.0, "iss_0_ua": 0.0, "iss_8_ua": 0.0, "iss_15_ua": 0.0, "rb_drop_mv": 0.0},
    "ac":        {"gain_mid_db": 0.0, "bw_mid_khz": 0.0},
    "supply":    {"idd_mid_ua": 0.0, "idd_max_ua": 0.0},
    "shutdown":  {"idd_pd_ua": 1e-4},
    "startup":   {"t_settle_us": 0.0},
}
SUFFIX = {"shutdown": "_temp_27"}   # the row runs at 27 C at each process corner
LIMIT  = 0.10                       # a move beyond 10% is explained

# the cmrr row's worst sample per corner: the schematic in a run of its own,
# the extraction in the run of make signoff
CMRR_ROW = "cmrr"
SIGNOFF_RUN = pathlib.Path("build") / "signoff" / "ccia"
SIGNOFF  = SIGNOFF_RUN / "spec" / "values.csv"

# the amplifier's benches with R and C are read from the run of make signoff,
# which holds each corner's run of them, rather than simulated again
FROM_SIGNOFF = ("ac", "supply", "shutdown", "startup")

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
            if view == "rc" and bench in FROM_SIGNOFF:
                folder = signoff_run(bench)
            else:
                folder = simulate(bench, out / f"{bench}_{view}", config, schematic)
            found[(bench, view)] = common.corners_of(folder, bench, list(names), suffix=SUFFIX.get(bench, ""))
    return found


def cmrr_worst(out, signoff_values=SIGNOFF):
    """The cmrr row's least sample at each corner, on the schematic and after extraction."""
    samples = int(common.row_bound(CMRR_ROW, "samples"))
    if not (ROOT / signoff_values).is_file():
        raise StudyError(f"no {signoff_values}: run make signoff first, whose cmrr items are the extracted figures")
    folder = signoff_sim.simulate("cmrr", pathlib.Path(out) / "cmrr_schematic", samples=samples)
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"the schematic cmrr run wrote no {table}")
    views = {"schematic": cmrr_study.read_values(table.read_text(), list(CORNERS), samples),
             "layout": cmrr_study.read_values((ROOT / signoff_values).read_text(), list(CORNERS), samples,
                                              netlist="layout")}
    worst = {}
    for view, values in views.items():
        for corner, found in values.items():
            sample = common.worst_sample(found)
            worst[(view, corner)] = (sample, found[sample])
    return worst


def signoff_run(bench, run=SIGNOFF_RUN):
    """The folder of make signoff's run, which must hold the bench's corner runs."""
    if not (ROOT / run / "spec" / bench).is_dir():
        raise StudyError(f"no {bench} runs in {run}: run make signoff first, whose runs are the R and C figures")
    return ROOT / run


def simulate(bench, out, config, schematic):
    return signoff_sim.simulate(bench, out, samples=0 if schematic else None, config=config, schematic=schematic)


def report(found, cmrr=None):
    lines = ["# Drawn cells: schematic against extraction", "",
             "Made by python -m potwell.analysis.extraction_report (make extraction): signoff sim of the block "
             "benches (conveyor, resistor, reference) and the amplifier's benches (ac, supply, shutdown at 27 C, "
             "startup) on the schematics (--schematic), on the netlists extracted with C alone (the "
             "configuration without its parasitics line) and with R and C (signoff/ccia.toml); the amplifier's "
             "R and C figures are those of the run of make signoff. A move is the "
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
    if cmrr is not None:
        lines += ["## cmrr, worst sample", "", f"The least of the {CMRR_ROW} row's samples at each corner, on the "
                  "schematic (a signoff sim run of its own) and extracted with R and C (the items of make signoff).",
                  "", "| corner | schematic (dB) | sample | R and C (dB) | sample | move |", "|---|---|---|---|---|---|"]
        for corner in CORNERS:
            (s_sample, s), (rc_sample, rc) = cmrr[("schematic", corner)], cmrr[("layout", corner)]
            shift = move(s, rc, 0.0)
            lines.append(f"| {corner} | {s:.2f} | {s_sample} | {rc:.2f} | {rc_sample} | {100 * shift:+.2f}% |")
            if abs(shift) > LIMIT:
                flagged.append(f"cmrr worst sample at {corner}: {100 * shift:+.1f}%")
        lines.append("")
    lines += ["## Moves beyond 10%", ""] + ([f"- {line}" for line in flagged] or ["None."])
    return "\n".join(lines) + "\n", flagged


def main(argv=None):
    parser = argparse.ArgumentParser(description="the drawn blocks' figures, schematic against extraction")
    parser.add_argument("--out", default="build/extraction")
    args = parser.parse_args(argv)
    try:
        text, flagged = report(run(args.out), cmrr_worst(args.out))
    except StudyError as problem:
        print(f"extraction_report: {problem}", file=sys.stderr)
        return 1
    return common.write_report(pathlib.Path(args.out) / "report.md", text, "extraction_report")


if __name__ == "__main__":
    sys.exit(main())
