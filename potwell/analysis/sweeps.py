# ---------------------------------------------------------------------------
# sweeps.py   Rx against ISS and RA against VC, hand against ngspice
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib
import shutil
import sys

import numpy

from potwell import sizing
from potwell.analysis import common, devices, equations, loop_bench, loop_sizing, ngspice
from potwell.analysis.common import CORNERS, ROOT, VREF

NETLIST  = ROOT / "cells" / "cccii_loop.spice"
DEVICES  = devices.DEFAULT
RA_DECK  = ROOT / "benches" / "ra_sweep.sp"
CORNER   = "tt"
LIMIT    = 0.30
JOBS     = loop_bench.JOBS

# ------------------------------------------------------------- conditions --

# Rx sweep, from the code-0 current up, log-spaced
ISS_POINTS = tuple(float(iss) for iss in numpy.geomspace(0.2e-6, 20e-6, 12))

# RA sweep on one triode device of the active resistor's size
RA_W      = loop_sizing.RA_W
RA_L      = loop_sizing.RA_L
RA_STEP   = 0.005   # drain step either side of the source
VC_POINTS = tuple(round(2.8 + 0.05 * step, 2) for step in range(11))

# sources of M2 and M6 sit at X = VREF, bodies at VSS and VDD
LOOP_VSB = VREF


class SweepError(RuntimeError):
    """A sweep could not run, or its sizing form missed the limit."""


# ------------------------------------------------------------------ inputs --

def loop_sizes(cells):
    """W/L of M2 and M6 from the sizing file's cccii_loop cell."""
    try:
        ratios = loop_sizing.loop_ratios(cells, ("M2", "M6"))
    except loop_sizing.LoopSizingError as problem:
        raise SweepError(str(problem)) from None
    return ratios["M2"], ratios["M6"]


# ------------------------------------------------------------------- decks --

def ra_names(points):
    return [f"ra_kohm_{index}" for index in range(len(points))]


def render_ra(corner, kit, points=VC_POINTS, size=None):
    """The RA deck; size is (w, l, ng) of the device, by default the sweep's."""
    w, l, ng = (RA_W, RA_L, 1) if size is None else size
    return ngspice.template(RA_DECK).render(
        corner  = corner,
        models  = kit / ngspice.MODELS,
        section = CORNERS[corner]["section"],
        temp    = CORNERS[corner]["temp"],
        vref    = f"{VREF:g}",
        dvd     = f"{RA_STEP:g}",
        w       = f"{w:g}",
        l       = f"{l:g}",
        ng      = f"{ng:d}",
        points  = [f"{vc:.3f}" for vc in points],
    )


def ra_values(figures, points=VC_POINTS):
    """Simulated RA in ohm at each VC from the deck's figures."""
    values = []
    for name, vc in zip(ra_names(points), points):
        if name not in figures:
            raise SweepError(f"RA sweep: figure {name} (VC = {vc:g} V) missing")
        if not figures[name] > 0:
            raise SweepError(f"RA sweep: {name} = {figures[name]:g} kOhm at VC = {vc:g} V is not a resistance")
        values.append(figures[name] * 1e3)
    return values


def rx_value(figures, iss):
    """Simulated Rx in ohm at one ISS from the loop bench's figures."""
    if "rx_kohm" not in figures:
        raise SweepError(f"Rx sweep: figure rx_kohm missing at ISS = {iss * 1e6:.3g} uA")
    if not figures["rx_kohm"] > 0:
        raise SweepError(f"Rx sweep: rx_kohm = {figures['rx_kohm']:g} at ISS = {iss * 1e6:.3g} uA is not a resistance")
    return figures["rx_kohm"] * 1e3


# --------------------------------------------------------------------- run --

def simulate(netlist, out, corner=CORNER, jobs=JOBS, iss_points=ISS_POINTS, vc_points=VC_POINTS):
    """Both sweeps in ngspice: ([Rx in ohm per ISS], [RA in ohm per VC])."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found on PATH")
    if not pathlib.Path(netlist).is_file():
        raise SweepError(f"netlist {netlist} not found")
    kit = loop_bench.pdk_root()
    out = pathlib.Path(out)

    def rx_run(index, iss):
        folder  = out / "rx" / f"point_{index:02d}"
        figures = loop_bench.run_corner(corner, netlist, folder, kit, iss=iss)
        return rx_value(figures, iss)

    def ra_run():
        figures = loop_bench.simulate(render_ra(corner, kit, vc_points), out / "ra" / corner, kit,
                                      f"RA sweep {corner}", names=ra_names(vc_points), deck=RA_DECK.name)
        return ra_values(figures, vc_points)

    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        ra_future  = pool.submit(ra_run)
        rx_futures = [pool.submit(rx_run, index, iss) for index, iss in enumerate(iss_points)]
        rx = []
        for future in rx_futures:
            try:
                rx.append(future.result())
            except (loop_bench.BenchError, SweepError) as error:
                errors.append(str(error))
        try:
            ra = ra_future.result()
        except (loop_bench.BenchError, SweepError) as error:
            errors.append(str(error))
    if errors:
        raise SweepError("\n".join(errors))
    return rx, ra


# -------------------------------------------------------------- comparison --

def error(hand, simulated):
    return (hand - simulated) / simulated


def rx_rows(iss_points, simulated, table, w_over_l2, w_over_l6, corner=CORNER):
    """One row per ISS: simulation, sizing form, paper's Eq. (3), inversion."""
    nmos = equations.device(table, corner, "nmos")
    pmos = equations.device(table, corner, "pmos")
    temp = equations.parameter(nmos, "temp")
    k2   = equations.parameter(nmos, "u_cox") * w_over_l2
    k6   = equations.parameter(pmos, "u_cox") * w_over_l6
    n2   = equations.parameter(nmos, "n_ref")
    n6   = equations.parameter(pmos, "n_ref")
    rows = []
    for iss, rx in zip(iss_points, simulated, strict=True):
        hand  = equations.rx_sizing(table, corner, iss, w_over_l2, w_over_l6)
        paper = equations.rx_square_law(k2, k6, iss)
        ic2   = equations.inversion_coefficient(iss, n2, k2, temp)
        ic6   = equations.inversion_coefficient(iss, n6, k6, temp)
        rows.append({
            "point":        f"ISS = {iss * 1e6:.3g} µA",
            "iss":          iss,
            "simulated":    rx,
            "sizing":       hand,
            "sizing_error": error(hand, rx),
            "paper":        paper,
            "paper_error":  error(paper, rx),
            "ic2":          ic2,
            "ic6":          ic6,
            "region":       f"{equations.region(ic2)}/{equations.region(ic6)}",
        })
    return rows


def ra_rows(vc_points, simulated, table, w_over_l=RA_W / RA_L, corner=CORNER):
    """One row per VC: simulation, single-supply form, paper's Eq. (7)."""
    nmos      = equations.device(table, corner, "nmos")
    _, vth, _ = equations.triode_fit(table, corner, VREF)
    rows      = []
    for vc, ra in zip(vc_points, simulated, strict=True):
        hand = equations.ra_sizing(table, corner, w_over_l, vc, VREF)

        # the paper's sources sit at its ground, so VC is taken from VSS and Vth without body bias
        try:
            paper = equations.ra_eq7(equations.parameter(nmos, "u_cox"), w_over_l, vc,
                                     equations.parameter(nmos, "vth0"))
        except ValueError:
            paper = None
        rows.append({
            "point":        f"VC = {vc:.2f} V",
            "vc":           vc,
            "simulated":    ra,
            "sizing":       hand,
            "sizing_error": error(hand, ra),
            "paper":        paper,
            "paper_error":  None if paper is None else error(paper, ra),
            "overdrive":    vc - VREF - vth,
            "region":       "triode",
        })
    return rows


# ------------------------------------------------------------------- check --

def worst(rows, key="sizing_error"):
    """The row whose error in key is largest in magnitude; rows without one are skipped."""
    scored = [row for row in rows if row[key] is not None]
    if not scored:
        raise SweepError(f"no point carries a {key.replace('_', ' ')}")
    return max(scored, key=lambda row: abs(row[key]))


def check(name, rows, limit=LIMIT):
    """Hold the sizing form within limit at every point; the worst row, or SweepError."""
    if not rows:
        raise SweepError(f"{name}: the sweep holds no points")
    for row in rows:
        if row["sizing_error"] is None:
            raise SweepError(f"{name}: no sizing form at {row['point']}")
    row = worst(rows)
    if abs(row["sizing_error"]) > limit:
        raise SweepError(f"{name}: sizing form misses simulation by {100 * row['sizing_error']:+.1f}% "
                         f"at {row['point']}, beyond {100 * limit:g}%")
    return row


def misses(rows, limit=LIMIT):
    """Points where the paper's form misses by more than limit."""
    return [row for row in rows if row["paper_error"] is not None and abs(row["paper_error"]) > limit]


# ------------------------------------------------------------------ output --

def _percent(value):
    return "n/a" if value is None else f"{100 * value:+.1f}"


def _kohm(value):
    return "n/a" if value is None else f"{value / 1e3:.2f}"


def _note(row, limit=LIMIT):
    notes = []
    if abs(row["sizing_error"]) > limit:
        notes.append(f"sizing form beyond {100 * limit:g}%")
    if row["paper_error"] is None:
        notes.append("paper's form undefined")
    elif abs(row["paper_error"]) > limit:
        notes.append(f"paper's form misses by more than {100 * limit:g}%")
    return ", ".join(notes)


def rx_table(rows):
    header = (f"{'ISS/uA':>7} {'sim/kOhm':>9} {'sizing/kOhm':>11} {'err/%':>6} {'Eq3/kOhm':>9} {'err/%':>6} "
              f"{'IC M2':>6} {'IC M6':>6} {'region M2/M6':<18} note")
    lines = [header, "-" * len(header)]
    for row in rows:
        lines.append(f"{row['iss'] * 1e6:>7.3f} {_kohm(row['simulated']):>9} {_kohm(row['sizing']):>11} "
                     f"{_percent(row['sizing_error']):>6} {_kohm(row['paper']):>9} {_percent(row['paper_error']):>6} "
                     f"{row['ic2']:>6.2f} {row['ic6']:>6.2f} {row['region']:<18} {_note(row)}")
    return "\n".join(lines)


def ra_table(rows):
    header = (f"{'VC/V':>5} {'sim/kOhm':>9} {'sizing/kOhm':>11} {'err/%':>6} {'Eq7/kOhm':>9} {'err/%':>6} "
              f"{'Vov/V':>6} note")
    lines = [header, "-" * len(header)]
    for row in rows:
        lines.append(f"{row['vc']:>5.2f} {_kohm(row['simulated']):>9} {_kohm(row['sizing']):>11} "
                     f"{_percent(row['sizing_error']):>6} {_kohm(row['paper']):>9} {_percent(row['paper_error']):>6} "
                     f"{row['overdrive']:>6.3f} {_note(row)}")
    return "\n".join(lines)


def _shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _summary(name, rows, form):
    row   = worst(rows)
    paper = worst(rows, "paper_error")
    text  = (f"The sizing form's largest error on the {name} is {100 * row['sizing_error']:+.1f}% at "
             f"{row['point']}, and that of {form} is {100 * paper['paper_error']:+.1f}% at {paper['point']}.")
    missed = misses(rows)
    if len(missed) == len(rows):
        text += f" {form[0].upper()}{form[1:]} misses simulation by more than {100 * LIMIT:g}% at every point."
    elif missed:
        text += (f" {form[0].upper()}{form[1:]} misses simulation by more than {100 * LIMIT:g}% at "
                 f"{len(missed)} of {len(rows)} points ({', '.join(row['point'] for row in missed)}).")
    return text


def report(rx, ra, netlist, devices, table, w_over_l2, w_over_l6, failures, corner=CORNER):
    nmos  = equations.device(table, corner, "nmos")
    pmos  = equations.device(table, corner, "pmos")

    def vth(kind):
        return equations.threshold(table, corner, kind, LOOP_VSB)

    u_triode, vth_triode, source = equations.triode_fit(table, corner, VREF)

    text = [
        "# Hand analysis sweeps",
        "",
        "This file is generated by potwell/analysis/sweeps.py from its ngspice runs.",
        "",
        "## 1. Benches",
        "",
        f"The Rx sweep runs benches/loop_rx.sp on {_shown(netlist)} at {corner} with an ideal ISS source and sink "
        f"at {len(rx)} log-spaced currents from {rx[0]['iss'] * 1e6:.3g} µA to {rx[-1]['iss'] * 1e6:.3g} µA. "
        "The simulated Rx is the secant dVX/dIX over ±5 mV about VX = VY.",
        "",
        f"The RA sweep runs benches/ra_sweep.sp on one sg13_hv_nmos of {RA_W:g}/{RA_L:g} µm with its source at "
        f"{VREF:g} V and its body at VSS, with VC from {ra[0]['vc']:.2f} V to {ra[-1]['vc']:.2f} V. The "
        f"simulated RA is the resistance at VDS = 0, taken from two operating points with the drain "
        f"{RA_STEP * 1e3:g} mV above and below the source.",
        "",
        "## 2. Forms",
        "",
        "The sizing form of Rx is 1/(gms2 + gms6) with gms = (ID/VT) 2/(1 + sqrt(1 + 4 IC)), IC = ID/Is and "
        "Is = 2 n u_cox (W/L) VT^2, taken at ID = ISS. The paper's form is the square law of its Eq. (3), "
        "1/(gm2 + gm6) with gm = sqrt(2 u_cox (W/L) ISS) for each device and no body factor, which equals "
        "1/sqrt(8 kn ISS) when M2 and M6 have like u_cox W/L.",
        "",
        "The sizing form of RA is 1/(u_cox (W/L)(VC - VREF - Vth(VSB = VREF))). The paper's form is its Eq. (7), "
        "1/(u_cox (W/L)(VC - 2 Vth)), evaluated as printed, with VC taken from VSS and Vth at zero source-body "
        "bias, because the paper's two-transistor resistor has both sources at ground.",
        "",
        f"The table gives the parameters used, from {_shown(devices)} at {corner}.",
        "",
        "| device | W/L | u_cox (µA/V2) | n_ref | Vth at VSB = 1.65 V (V) | T (C) |",
        "|---|---|---|---|---|---|",
        f"| M2 (nmos) | {w_over_l2:g} | {equations.parameter(nmos, 'u_cox') * 1e6:.1f} | "
        f"{equations.parameter(nmos, 'n_ref'):g} | {vth('nmos'):.3f} | {equations.parameter(nmos, 'temp'):g} |",
        f"| M6 (pmos) | {w_over_l6:g} | {equations.parameter(pmos, 'u_cox') * 1e6:.1f} | "
        f"{equations.parameter(pmos, 'n_ref'):g} | {vth('pmos'):.3f} | {equations.parameter(pmos, 'temp'):g} |",
        f"| RA (nmos) | {RA_W / RA_L:g} | {u_triode * 1e6:.1f} | | {vth_triode:.3f} | "
        f"{equations.parameter(nmos, 'temp'):g} |",
        "",
        f"The RA form takes u_cox and Vth from the table's {source}.",
        "",
        "Vth does not enter the Rx form, because the loop is driven by current.",
        "",
        "## 3. Rx against ISS",
        "",
        "The table gives each point with the error of each form against simulation, and the inversion "
        f"region of M2 and M6 (weak below IC = {equations.WEAK:g}, strong above {equations.STRONG:g}).",
        "",
        "| ISS (µA) | simulated (kΩ) | sizing (kΩ) | error (%) | Eq. (3) (kΩ) | error (%) | IC M2 | IC M6 | region M2/M6 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rx:
        text.append(f"| {row['iss'] * 1e6:.3f} | {_kohm(row['simulated'])} | {_kohm(row['sizing'])} | "
                    f"{_percent(row['sizing_error'])} | {_kohm(row['paper'])} | {_percent(row['paper_error'])} | "
                    f"{row['ic2']:.2f} | {row['ic6']:.2f} | {row['region']} |")
    text += [
        "",
        _summary("Rx sweep", rx, "the paper's Eq. (3)"),
        "",
        "## 4. RA against VC",
        "",
        "The table gives each point with the error of each form against simulation and the overdrive "
        "VC - VREF - Vth of the sizing form.",
        "",
        "| VC (V) | simulated (kΩ) | sizing (kΩ) | error (%) | Eq. (7) (kΩ) | error (%) | overdrive (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in ra:
        text.append(f"| {row['vc']:.2f} | {_kohm(row['simulated'])} | {_kohm(row['sizing'])} | "
                    f"{_percent(row['sizing_error'])} | {_kohm(row['paper'])} | {_percent(row['paper_error'])} | "
                    f"{row['overdrive']:.3f} |")
    text += [
        "",
        _summary("RA sweep", ra, "the paper's Eq. (7)"),
        "",
        "## 5. Check",
        "",
        f"The sizing forms must agree with simulation within {100 * LIMIT:g}% at every point of both sweeps. "
        "The paper's forms are printed for comparison and do not gate.",
        "",
    ]
    if failures:
        text += ["The check fails:", ""] + [f"- {failure}" for failure in failures]
    else:
        text.append("The check passes on both sweeps.")
    text.append("")
    return "\n".join(text)


# ------------------------------------------------------------------ sweeps --

def evaluate(rx_simulated, ra_simulated, table, w_over_l2, w_over_l6, corner=CORNER,
             iss_points=ISS_POINTS, vc_points=VC_POINTS):
    """Rows of both sweeps and the check's failures, an empty list when it passes."""
    try:
        rx = rx_rows(iss_points, rx_simulated, table, w_over_l2, w_over_l6, corner)
        ra = ra_rows(vc_points, ra_simulated, table, corner=corner)
    except ValueError as problem:
        raise SweepError(f"hand analysis cannot run: {problem}") from None
    failures = []
    for name, rows in (("Rx sweep", rx), ("RA sweep", ra)):
        try:
            check(name, rows)
        except SweepError as failure:
            failures.append(str(failure))
    return rx, ra, failures


def sweep(netlist, out, table, corner=CORNER, jobs=JOBS):
    """Both sweeps at one corner against a loaded device table."""
    try:
        w_over_l2, w_over_l6 = loop_sizes(sizing.load())
    except sizing.SizingError as problem:
        raise SweepError(str(problem)) from None
    rx_simulated, ra_simulated = simulate(netlist, out, corner, jobs)
    rx, ra, failures = evaluate(rx_simulated, ra_simulated, table, w_over_l2, w_over_l6, corner)
    return rx, ra, failures, (w_over_l2, w_over_l6)


# --------------------------------------------------------------------- cli --

def main(argv=None):
    parser = argparse.ArgumentParser(description="Rx against ISS and RA against VC, hand forms against ngspice")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--devices", default=str(DEVICES), help="fitted device table")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    args = parser.parse_args(argv)

    try:
        table = devices.load(args.devices)
        rx, ra, failures, sizes = sweep(args.netlist, args.out, table, jobs=args.jobs)
        text = report(rx, ra, args.netlist, args.devices, table, *sizes, failures)
    except (SweepError, loop_bench.BenchError, devices.DeviceTableError) as problem:
        print(f"sweeps: {problem}", file=sys.stderr)
        return 1

    print(f"Rx against ISS, {CORNER}")
    print(rx_table(rx))
    print(_summary("Rx sweep", rx, "the paper's Eq. (3)"))
    print()
    print(f"RA against VC, {CORNER}")
    print(ra_table(ra))
    print(_summary("RA sweep", ra, "the paper's Eq. (7)"))
    print()

    return common.write_report(pathlib.Path(args.out) / "report.md", text, "sweeps", failures, echo=False,
                               passed=f"sizing forms within {100 * LIMIT:g}% at every point of both sweeps")


if __name__ == "__main__":
    sys.exit(main())
