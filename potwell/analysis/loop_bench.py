# ---------------------------------------------------------------------------
# loop_bench.py   runs the translinear loop bench at every corner
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import copy
import math
import pathlib
import shutil
import sys

from potwell import sizing, tables
from potwell.analysis import common, equations, ngspice
from potwell.analysis.common import CORNERS, ISS, ROOT, VREF
from potwell.views import netlist as netlist_writer

TEMPLATE = ROOT / "benches" / "loop_rx.sp"
TOY_RUN  = ROOT / "tests" / "fixtures" / "toy_run.toml"
DECK     = "loop_rx.sp"
JOBS     = 3
DVX      = 5e-3

FIGURES = ("rx_kohm", "rx_ac_kohm", "ix_ua", "ix_ratio", "ix_net_na", "va", "vb", "zt_level", "zb_level")


class BenchError(RuntimeError):
    """A run of the bench failed or printed no usable figures."""


# ----------------------------------------------------------------- toy run --

def _figure(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"toy run figures: {where} has no positive number {key}")
    return float(value)


def toy_run(path=TOY_RUN):
    """The plan's toy-run figures and sizes, checked."""
    data = tables.read(path, "toy run figures", BenchError)
    sizes, toy, second = (data.get(key) for key in ("sizes", "toy", "second_simulation"))
    result = {"iss": _figure(sizes, "iss_ua", "[sizes]") * 1e-6}
    for name in ("m1_m2", "m5_m6", "z_mirror", "ra"):
        entry = sizes.get(name) if isinstance(sizes, dict) else None
        result[name] = {key: _figure(entry, key, f"[sizes] {name}") for key in ("w", "l")}
    for key in ("ix_min_ua", "ix_max_ua", "rx_tt_kohm", "gain_min_db", "gain_max_db", "bw_min_mhz"):
        result[key] = _figure(toy, key, "[toy]")
    if not result["ix_min_ua"] <= result["ix_max_ua"]:
        raise BenchError("toy run figures: [toy] ix_min_ua lies above ix_max_ua")

    # second simulation of IX/ISS against VDD at one corner
    if not isinstance(second, dict) or second.get("corner") not in CORNERS:
        raise BenchError("toy run figures: [second_simulation] names no corner of the specification")
    supplies, ratios = second.get("vdd"), second.get("ix_ratio")
    if not isinstance(supplies, list) or not isinstance(ratios, list) or len(supplies) != len(ratios) or not supplies:
        raise BenchError("toy run figures: [second_simulation] needs vdd and ix_ratio lists of one length")
    values = [_figure({"value": value}, "value", "[second_simulation]") for value in supplies + ratios]
    result["second"] = {"corner": second["corner"],
                        "ix_ratio": dict(zip(values[:len(supplies)], values[len(supplies):]))}
    return result


def toy_netlist(folder, toy=None, cells=None):
    """The cccii_loop schematic at the toy run's sizes, written into folder."""
    toy   = toy_run() if toy is None else toy
    cells = sizing.load() if cells is None else cells
    if "cccii_loop" not in cells:
        raise BenchError("the sizing file has no cccii_loop cell")
    cell = copy.deepcopy(cells["cccii_loop"])
    for group in cell["groups"]:
        size = toy["m1_m2"] if group["type"] == "nmos" else toy["m5_m6"]
        group["l"] = size["l"]
        for device in group["devices"]:
            # the toy run's devices are single gates of its width
            device["w"], device["ng"] = size["w"], 1
    path = pathlib.Path(folder) / "cccii_loop_toy.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_writer.render(cell))
    return path


def toy_z_mirror(toy):
    """The Z mirror diodes at the toy run's size."""
    return {side: {"type": kind, "model": sizing.TYPES[kind], "fingers": 1,
                   "finger_w": toy["z_mirror"]["w"], "l": toy["z_mirror"]["l"], "w": toy["z_mirror"]["w"], "ng": 1}
            for side, kind in sizing.Z_MIRROR.items()}


# ------------------------------------------------------------------ parser --

def parse(text, names=FIGURES):
    return common.read_figures(text, names, BenchError)


# -------------------------------------------------------------------- deck --

def pdk_root():
    return ngspice.pdk_root(BenchError)


def render(corner, netlist, kit, iss=ISS, vdd=None, z_mirror=None):
    conditions = CORNERS[corner]
    z_mirror   = sizing.z_mirror() if z_mirror is None else z_mirror
    return ngspice.template(TEMPLATE).render(
        corner  = corner,
        models  = kit / ngspice.MODELS,
        section = conditions["section"],
        temp    = f"{conditions['temp']:g}",
        netlist = pathlib.Path(netlist).resolve(),
        vdd     = f"{conditions['vdd'] if vdd is None else vdd:g}",
        vref    = f"{VREF:g}",
        iss     = f"{iss:g}",
        dvx     = f"{DVX:g}",
        top     = {key: format(value, "g") if isinstance(value, float) else value
                   for key, value in z_mirror["top"].items()},
        bottom  = {key: format(value, "g") if isinstance(value, float) else value
                   for key, value in z_mirror["bottom"].items()},
    )


# --------------------------------------------------------------------- run --

def simulate(text, folder, kit, label, names=FIGURES, deck=DECK):
    output = ngspice.run(text, folder, deck, kit, label, BenchError)
    try:
        return parse(output, names)
    except BenchError as error:
        raise BenchError(f"{label}: {error}, see {pathlib.Path(folder) / ngspice.LOG}") from None


def folder_name(corner, vdd=None):
    return corner if vdd is None else f"{corner}_{vdd:g}v"


def run_corner(corner, netlist, out, kit, iss=ISS, vdd=None, z_mirror=None):
    label = corner if vdd is None else f"{corner} at {vdd:g} V"
    return simulate(render(corner, netlist, kit, iss, vdd, z_mirror),
                    pathlib.Path(out) / folder_name(corner, vdd), kit, label)


def run(netlist, out, corners, jobs=JOBS, vdd=None, z_mirror=None):
    """Figures of each corner, or BenchError naming every run that failed."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")
    if not pathlib.Path(netlist).is_file():
        raise BenchError(f"netlist {netlist} not found")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise BenchError(f"the specification has no corner {', '.join(unknown)}")
    kit = pdk_root()
    z_mirror = sizing.z_mirror() if z_mirror is None else z_mirror

    rows, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {corner: pool.submit(run_corner, corner, netlist, out, kit, ISS, vdd, z_mirror)
                   for corner in corners}
        for corner, future in futures.items():
            try:
                rows[corner] = future.result()
            except BenchError as error:
                errors.append(str(error))
    if errors:
        raise BenchError("\n".join(errors))
    return rows


# -------------------------------------------------------------- comparison --

def worst(rows, badness):
    return max(rows, key=lambda corner: badness(rows[corner]))


def ix_error(figures):
    return figures["ix_ratio"] - 1.0


def rx_weak_kohm(corner):
    return equations.thermal_voltage(CORNERS[corner]["temp"]) / (2 * ISS) / 1e3


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def ix_band(toy):
    """IX/ISS of the toy run, lowest and highest over the seven corners."""
    return toy["ix_min_ua"] * 1e-6 / toy["iss"], toy["ix_max_ua"] * 1e-6 / toy["iss"]


def compare(rows, toy):
    low, high = ix_band(toy)
    lines = []
    for corner, figures in rows.items():
        reference = toy["rx_tt_kohm"] if corner == "tt" else None
        lines.append({
            "corner":    corner,
            "temp":      CORNERS[corner]["temp"],
            "rx":        figures["rx_kohm"],
            "toy_rx":    reference,
            "rx_diff":   None if reference is None else percent(figures["rx_kohm"], reference),
            "rx_weak":   rx_weak_kohm(corner),
            "ix_ratio":  figures["ix_ratio"],
            "ix_diff":   100.0 * ix_error(figures),
            "in_band":   low <= figures["ix_ratio"] <= high,
            "va":        figures["va"],
            "vb":        figures["vb"],
            "zt":        figures["zt_level"],
            "zb":        figures["zb_level"],
            "ix_ua":     figures["ix_ua"],
            "ix_net_na": figures["ix_net_na"],
        })
    return lines


# ------------------------------------------------------------------ output --

def _cell(value, form):
    return "n/a" if value is None else format(value, form)


def table(rows, toy, vdd=None):
    low, high = ix_band(toy)
    band   = f"{low:.3f}..{high:.3f}"
    header = (f"{'corner':<8} {'T/C':>4} {'VDD/V':>5} {'Rx/kOhm':>8} {'toy':>6} {'diff/%':>7} "
              f"{'IX/ISS':>7} {'toy band':>12} {'VA/V':>6} {'VB/V':>6} {'ZT/V':>6} {'ZB/V':>6}")
    lines  = [header, "-" * len(header)]
    for line in compare(rows, toy):
        supply = CORNERS[line["corner"]]["vdd"] if vdd is None else vdd
        lines.append(f"{line['corner']:<8} {line['temp']:>4g} {supply:>5.2f} {line['rx']:>8.2f} "
                     f"{_cell(line['toy_rx'], '.2f'):>6} {_cell(line['rx_diff'], '+.1f'):>7} "
                     f"{line['ix_ratio']:>7.3f} {band:>12} {line['va']:>6.3f} {line['vb']:>6.3f} "
                     f"{line['zt']:>6.3f} {line['zb']:>6.3f}")
    return "\n".join(lines)


def report(rows, netlist, toy, vdd=None, z_mirror=None):
    lines    = compare(rows, toy)
    z_mirror = sizing.z_mirror() if z_mirror is None else z_mirror
    path     = pathlib.Path(netlist).resolve()
    shown    = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    ix_worst = worst(rows, lambda figures: abs(ix_error(figures)))
    source   = worst(rows, lambda figures: figures["va"])
    sink     = worst(rows, lambda figures: -figures["vb"])
    supply   = "the corner's VDD" if vdd is None else f"VDD = {vdd:g} V"
    top, bottom = z_mirror["top"], z_mirror["bottom"]
    low, high = ix_band(toy)

    text = [
        "# cccii_loop translinear loop bench",
        "",
        "This file is generated by potwell/analysis/loop_bench.py from its ngspice runs.",
        "",
        "## 1. Bench",
        "",
        f"The bench runs the netlist {shown} with benches/loop_rx.sp at {supply}. "
        f"An ideal ISS source of {ISS * 1e6:g} µA feeds A from VDD, and an ideal ISS sink "
        f"of the same value drains B to VSS. Y is held at {VREF:g} V and X is driven by a voltage "
        f"source at the same level. ZT drains into a diode-connected pmos of {top['w']:g}/{top['l']:g} µm "
        f"from VDD and ZB into a diode-connected nmos of {bottom['w']:g}/{bottom['l']:g} µm to VSS, "
        "each through an ammeter, so M2 and M6 see the drain levels of the Z mirror inputs.",
        "",
        "IX is the M2 current read in the ZT ammeter at VX = VY. Rx is the secant dVX/dIX over "
        f"VX = {VREF:g} V ± {DVX * 1e3:g} mV, where IX is the net current out of the X source.",
        "",
        "## 2. Results",
        "",
        "The table gives the figures at each corner.",
        "",
        "| corner | T (C) | Rx (kΩ) | IX (µA) | IX/ISS | net X current (nA) | VA (V) | VB (V) | ZT (V) | ZB (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line['corner']} | {line['temp']:g} | {line['rx']:.2f} | {line['ix_ua']:.3f} | "
                    f"{line['ix_ratio']:.3f} | {line['ix_net_na']:.1f} | {line['va']:.3f} | "
                    f"{line['vb']:.3f} | {line['zt']:.3f} | {line['zb']:.3f} |")

    text += [
        "",
        f"The least source headroom (VDD - VA) is at {source} (VA = {rows[source]['va']:.3f} V), and the "
        f"least sink headroom (VB) is {rows[sink]['vb']:.3f} V at {sink}. IX/ISS departs most from 1 at "
        f"{ix_worst} ({100 * ix_error(rows[ix_worst]):+.1f}%).",
        "",
        "## 3. Toy run",
        "",
        f"The plan's toy run gave Rx = {toy['rx_tt_kohm']:g} kΩ at tt and an X current of "
        f"{toy['ix_min_ua']:g} µA to {toy['ix_max_ua']:g} µA over the seven corners (IX/ISS {low:.3f} to "
        f"{high:.3f}) at its own sizes (M1 and M2 {toy['m1_m2']['w']:g}/{toy['m1_m2']['l']:g} µm, "
        f"M5 and M6 {toy['m5_m6']['w']:g}/{toy['m5_m6']['l']:g} µm). The table gives the difference of each "
        "figure where the toy run gives one.",
        "",
        "| corner | Rx (kΩ) | toy Rx (kΩ) | Rx difference (%) | IX/ISS | within the toy band |",
        "|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line['corner']} | {line['rx']:.2f} | {_cell(line['toy_rx'], '.2f')} | "
                    f"{_cell(line['rx_diff'], '+.1f')} | {line['ix_ratio']:.3f} | "
                    f"{'yes' if line['in_band'] else 'no'} |")

    text += [
        "",
        "## 4. Hand estimate",
        "",
        "In weak inversion the source transconductance of each X device is ID/VT, so "
        "Rx = 1/(gms2 + gms6) falls to VT/(2 ISS). Moderate inversion lowers gms/ID, so the "
        "simulated Rx is expected above this bound. The table gives the bound and the ratio.",
        "",
        "| corner | VT/(2 ISS) (kΩ) | Rx / bound |",
        "|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line['corner']} | {line['rx_weak']:.2f} | {line['rx'] / line['rx_weak']:.2f} |")
    text.append("")
    return "\n".join(text)


# --------------------------------------------------------------------- cli --

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the cccii_loop X bench at the corners of the specification")
    parser.add_argument("--netlist", default="cells/cccii_loop.spice")
    parser.add_argument("--toy", action="store_true", help="run the loop at the toy run's sizes instead")
    parser.add_argument("--out", default="build/loop_bench")
    parser.add_argument("--corners", nargs="+", default=None, help="default: every corner of the specification")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V, default the corner's")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    args = parser.parse_args(argv)

    try:
        if args.vdd is not None and not 1.0 <= args.vdd <= 5.0:
            raise BenchError(f"VDD = {args.vdd:g} V lies outside 1 V to 5 V")
        toy      = toy_run()
        netlist  = toy_netlist(args.out, toy) if args.toy else args.netlist
        z_mirror = toy_z_mirror(toy) if args.toy else sizing.z_mirror()
        corners  = list(CORNERS) if args.corners is None else args.corners
        rows     = run(netlist, args.out, corners, max(1, args.jobs), args.vdd, z_mirror)
    except (BenchError, sizing.SizingError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    print(table(rows, toy, args.vdd))
    return common.write_report(pathlib.Path(args.out) / "report.md", report(rows, netlist, toy, args.vdd, z_mirror),
                               "loop_bench", echo=False)


if __name__ == "__main__":
    sys.exit(main())
