# ---------------------------------------------------------------------------
# loop_bench.py   runs the translinear loop bench at three corners
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import jinja2

ROOT     = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "loop_rx.sp"
KIT      = "ihp-sg13g2"
MODELS   = "libs.tech/ngspice/models/cornerMOShv.lib"
INIT     = "libs.tech/ngspice/.spiceinit"
DECK     = "loop_rx.sp"
LOG      = "ngspice.log"
TIMEOUT  = 120   # seconds for one ngspice run
JOBS     = 3

# ------------------------------------------------------------- conditions --

VDD  = 3.3
VREF = 1.65
ISS  = 1.8e-6
DVX  = 5e-3

# X drains held where the Z mirror diodes will hold them, about 1 V from
# drain to source on M2 and M6 (the plan's headroom), so that M2 and M1 see
# like drain voltages and IX/ISS is not set by output conductance
VZT  = 2.65
VZB  = 0.65

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

CORNERS = {
    "tt":      {"section": "mos_tt", "temp": 27},
    "ss_hot":  {"section": "mos_ss", "temp": 85},
    "ss_cold": {"section": "mos_ss", "temp": -40},
    "ff_hot":  {"section": "mos_ff", "temp": 85},
    "ff_cold": {"section": "mos_ff", "temp": -40},
    "sf":      {"section": "mos_sf", "temp": 27},
    "fs":      {"section": "mos_fs", "temp": 27},
}

FIGURES = ("rx_kohm", "rx_ac_kohm", "ix_ua", "ix_ratio", "ix_net_na", "va", "vb")

# toy-run figures of the loop with ideal bias
TOY_CORNER  = "tt"
TOY_RX_KOHM = 12.3
TOY_IX_BAND = 0.06

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    """A run of the bench failed or printed no usable figures."""


# ------------------------------------------------------------------ parser --

def parse(text, names=FIGURES):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"figure {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {line.strip()!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figure {', '.join(missing)} missing from the ngspice output")
    return found


# ------------------------------------------------------------------ deck --

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / KIT
    for part in (MODELS, INIT):
        if not (kit / part).is_file():
            raise BenchError(f"kit file {kit / part} not found")
    return kit


def template(path):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(pathlib.Path(path).read_text())


def render(corner, netlist, kit, iss=ISS):
    return template(TEMPLATE).render(
        corner  = corner,
        models  = kit / MODELS,
        section = CORNERS[corner]["section"],
        temp    = CORNERS[corner]["temp"],
        netlist = pathlib.Path(netlist).resolve(),
        vdd     = f"{VDD:g}",
        vref    = f"{VREF:g}",
        iss     = f"{iss:g}",
        dvx     = f"{DVX:g}",
        vzt     = f"{VZT:g}",
        vzb     = f"{VZB:g}",
    )


# --------------------------------------------------------------------- run --

def simulate(text, folder, kit, label, names=FIGURES, deck=DECK):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    shutil.copyfile(kit / INIT, folder / ".spiceinit")

    # ngspice reads .spiceinit from its working folder
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: ngspice ran longer than {TIMEOUT} s") from None
    log = folder / LOG
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    try:
        return parse(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{label}: {error}, see {log}") from None


def run_corner(corner, netlist, out, kit, iss=ISS):
    return simulate(render(corner, netlist, kit, iss), pathlib.Path(out) / corner, kit, corner)


def run(netlist, out, corners, jobs=JOBS):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")
    if not pathlib.Path(netlist).is_file():
        raise BenchError(f"netlist {netlist} not found")
    kit = pdk_root()

    rows, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, JOBS)) as pool:
        futures = {corner: pool.submit(run_corner, corner, netlist, out, kit) for corner in corners}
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
    thermal = BOLTZMANN * (CORNERS[corner]["temp"] + 273.15) / CHARGE
    return thermal / (2 * ISS) / 1e3


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def compare(rows):
    lines = []
    for corner, figures in rows.items():
        toy = TOY_RX_KOHM if corner == TOY_CORNER else None
        lines.append({
            "corner":    corner,
            "temp":      CORNERS[corner]["temp"],
            "rx":        figures["rx_kohm"],
            "toy_rx":    toy,
            "rx_diff":   percent(figures["rx_kohm"], toy) if toy else None,
            "rx_weak":   rx_weak_kohm(corner),
            "ix_ratio":  figures["ix_ratio"],
            "ix_diff":   100.0 * ix_error(figures),
            "in_band":   abs(ix_error(figures)) <= TOY_IX_BAND,
            "va":        figures["va"],
            "vb":        figures["vb"],
            "ix_ua":     figures["ix_ua"],
            "ix_net_na": figures["ix_net_na"],
        })
    return lines


# ------------------------------------------------------------------ output --

def _cell(value, form):
    return "n/a" if value is None else format(value, form)


def table(rows):
    band   = f"{1 - TOY_IX_BAND:.2f}..{1 + TOY_IX_BAND:.2f}"
    header = (f"{'corner':<8} {'T/C':>4} {'Rx/kOhm':>8} {'toy':>6} {'diff/%':>7} "
              f"{'IX/ISS':>7} {'toy':>10} {'diff/%':>7} {'VA/V':>6} {'VB/V':>6}")
    lines  = [header, "-" * len(header)]
    for line in compare(rows):
        lines.append(f"{line['corner']:<8} {line['temp']:>4} {line['rx']:>8.2f} "
                     f"{_cell(line['toy_rx'], '.2f'):>6} {_cell(line['rx_diff'], '+.1f'):>7} "
                     f"{line['ix_ratio']:>7.3f} {band:>10} {line['ix_diff']:>+7.1f} "
                     f"{line['va']:>6.3f} {line['vb']:>6.3f}")
    return "\n".join(lines)


def report(rows, netlist):
    lines    = compare(rows)
    path     = pathlib.Path(netlist).resolve()
    shown    = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    ix_worst = worst(rows, lambda figures: abs(ix_error(figures)))
    source   = worst(rows, lambda figures: figures["va"])
    sink     = worst(rows, lambda figures: -figures["vb"])

    text = [
        "# cccii_loop translinear loop bench",
        "",
        "## 1. Bench",
        "",
        f"The bench runs the netlist {shown} with benches/loop_rx.sp. "
        f"An ideal ISS source of {ISS * 1e6:g} µA feeds A from VDD = {VDD:g} V, and an ideal ISS sink "
        f"of the same value drains B to VSS. Y is held at {VREF:g} V and X is driven by a voltage "
        f"source at the same level. ZT is returned to {VZT:g} V and ZB to {VZB:g} V, "
        "each through an ammeter, which is where the top and bottom Z mirror diodes will hold them.",
        "",
        "IX is the M2 current read in the ZT ammeter at VX = VY. Rx is the secant dVX/dIX over "
        f"VX = {VREF:g} V ± {DVX * 1e3:g} mV, where IX is the net current out of the X source. "
        f"Note that M2 sees {VZT - VREF:g} V from drain to source while M1 sees VA - VY, so IX/ISS "
        "also depends on the output conductance of M2.",
        "",
        "## 2. Results",
        "",
        "The table gives the figures at each corner.",
        "",
        "| corner | T (C) | Rx (kΩ) | IX (µA) | IX/ISS | net X current (nA) | VA (V) | VB (V) | VDD - VA (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line['corner']} | {line['temp']} | {line['rx']:.2f} | {line['ix_ua']:.3f} | "
                    f"{line['ix_ratio']:.3f} | {line['ix_net_na']:.1f} | {line['va']:.3f} | "
                    f"{line['vb']:.3f} | {VDD - line['va']:.3f} |")

    text += [
        "",
        f"The least source headroom (VDD - VA) is {VDD - rows[source]['va']:.3f} V at {source}, and the "
        f"least sink headroom (VB) is {rows[sink]['vb']:.3f} V at {sink}.",
        "",
        "## 3. Comparison with the toy run",
        "",
        f"The toy run gave Rx = {TOY_RX_KOHM:g} kΩ at {TOY_CORNER} and an X current within "
        f"{TOY_IX_BAND * 100:g}% of ISS. The table gives the difference of each figure in percent.",
        "",
        "| corner | Rx (kΩ) | toy Rx (kΩ) | Rx difference (%) | IX/ISS | IX/ISS - 1 (%) | within band |",
        "|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line['corner']} | {line['rx']:.2f} | {_cell(line['toy_rx'], '.2f')} | "
                    f"{_cell(line['rx_diff'], '+.1f')} | {line['ix_ratio']:.3f} | "
                    f"{line['ix_diff']:+.1f} | {'yes' if line['in_band'] else 'no'} |")

    text += [
        "",
        f"The largest departure of IX/ISS from 1 is {100 * ix_error(rows[ix_worst]):+.1f}% at {ix_worst}.",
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
    parser.add_argument("--out", default="build/loop_bench")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    args = parser.parse_args(argv)

    try:
        rows = run(args.netlist, args.out, args.corners, max(1, args.jobs))
    except BenchError as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    path = pathlib.Path(args.out) / "report.md"
    path.write_text(report(rows, args.netlist))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
