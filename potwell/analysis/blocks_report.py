# ---------------------------------------------------------------------------
# blocks_report.py   conveyor, reference and hand table per corner
# ---------------------------------------------------------------------------

import argparse
import functools
import math
import pathlib
import re
import sys

from potwell import sizing
from potwell.analysis import common, devices, equations, hand_report, loop_bench, loop_sizing, ngspice, signoff_sim
from potwell.analysis.common import CONFIG, CORNERS, ISS, ROOT, VREF

LOOP     = ROOT / "cells" / "cccii_loop.spice"
VDD      = loop_sizing.VDD
SUPPLIES = ("3.0", "3.6")
JOBS     = loop_bench.JOBS

CONVEYOR  = ("ix_ratio", "iz_ratio", "rx_kohm", "x_offset_mv", "bw_mhz")
REFERENCE = ("iref_ua", "iss_0_ua", "iss_8_ua", "iss_15_ua", "iss_source_8_ua", "rb_drop_mv", "diode_v")
PROBE     = ("ix_derived", "ix_device")
AC        = ("gain_mid_db", "bw_mid_khz")
SUPPLY    = ("idd_0_ua", "idd_mid_ua", "idd_15_ua", "ib_na", "idd_max_ua")

# tolerances of the second simulations
LOOP_LIMIT  = 0.03    # Rx against the loop bench
FORM_LIMIT  = 0.15    # Rx against the hand form
IREF_LIMIT  = 0.25    # Iref against the hand form
PROBE_LIMIT = 0.01    # absolute, on IX/ISS
GAIN_LIMIT  = 1.0     # dB, the amplifier's gain against RA/Rx from the blocks
SUPPLY_LIMIT = 0.05   # the amplifier's current at code 15 against the blocks' sum
BIAS_LIMIT  = 0.10    # the input bias current against ISS source less ISS sink

# rows the note reads
RATIO_ROWS = {"ix_ratio": "conveyor_ix_ratio", "iz_ratio": "conveyor_iz_ratio"}
RATIOS     = {"ix_ratio": "IX/ISS", "iz_ratio": "IZ/IX"}

NAME = re.compile(r"^[A-Za-z_]\w*$")
PAIR = re.compile(r"^[A-Za-z_]\w*=")
ROW  = re.compile(r"^row ([^,]+), ([^:]+):")


class BlocksError(RuntimeError):
    """A run failed, or the report cannot be made from its figures."""


# ------------------------------------------------------------------ parser --

def label(key):
    corner, at = key
    return f"{corner} {at}".strip()


def _figures(header, rest, names):
    pieces = rest.split(", ")
    if not PAIR.match(pieces[0]):
        raise BlocksError(f"{header}: the run failed: {rest}")
    figures = {}
    for piece in pieces:
        name, equals, value = piece.partition("=")
        if not equals or not NAME.match(name):
            raise BlocksError(f"{header}: unparsed figure {piece!r}")
        if name in figures:
            raise BlocksError(f"{header}: figure {name} is printed twice")
        try:
            figures[name] = ngspice.number(name, value, BlocksError)
        except BlocksError as problem:
            raise BlocksError(f"{header}: {problem}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlocksError(f"{header}: figure {', '.join(missing)} missing")
    return {name: figures[name] for name in names}


def parse(text, bench, names, runs):
    """Figures of each run of one bench, {(corner, at): {figure: value}}, from signoff sim's output.

    at is the sweep point as printed, such as "vdd=3.0", or "" for none;
    runs lists the keys that must be present, and no others may be.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("row ", "Not a sign-off.")):
            continue
        header, colon, rest = line.partition(": ")
        words = header.split()
        if not colon or len(words) < 2 or words[0] != bench:
            raise BlocksError(f"{bench}: unparsed line {line!r}")
        key = (words[1], " ".join(words[2:]))
        if key in found:
            raise BlocksError(f"{header}: printed twice")
        found[key] = _figures(header, rest, names)

    if not found:
        raise BlocksError(f"{bench}: no run line in the output")
    missing = [label(key) for key in runs if key not in found]
    if missing:
        raise BlocksError(f"{bench}: no run line at {', '.join(missing)}")
    extra = [label(key) for key in found if key not in runs]
    if extra:
        raise BlocksError(f"{bench}: a run at {', '.join(extra)} was not asked for")
    return found


def rows_missed_only(text):
    """True when every row line is met or missed and at least one is missed."""
    verdicts = [match.group(2).split()[0] for match in map(ROW.match, text.splitlines()) if match]
    return "missed" in verdicts and set(verdicts) <= {"met", "missed"}


# --------------------------------------------------------------------- run --

def simulate(bench, out, names, runs, corner=None, at=None):
    """One signoff sim run of a bench on the schematics: its figures, and whether it missed a row.

    signoff sim exits 1 both when a run fails and when a row is missed; the
    latter is how the reference reads at 3.0 V and 3.6 V, so exit 1 passes
    only when every run printed its figures and the row lines name misses.
    """
    stdout, code, shown, _, last = signoff_sim.run(bench, out, BlocksError, CONFIG, True, corner, None, at)
    try:
        figures = parse(stdout, bench, names, runs)
    except BlocksError as error:
        raise BlocksError(f"{shown}: {error}") from None
    if code == 1 and not rows_missed_only(stdout):
        raise BlocksError(f"{shown} exited 1 with every run read and no row missed: {last}")
    return figures, code == 1


def amplifier_runs(out, corners):
    """The ac and supply benches on the amplifier's schematic at each corner, without mismatch.

    The ac bench prints more figures than signoff sim's summary line holds, so
    the figures are read from each corner's run.log.
    """
    found = {}
    for bench, names in (("ac", AC), ("supply", SUPPLY)):
        stdout, code, shown, folder, last = signoff_sim.run(bench, pathlib.Path(out) / "signoff" / bench,
                                                            BlocksError, CONFIG, True, samples=0)
        if code == 1 and not rows_missed_only(stdout):
            raise BlocksError(f"{shown} exited 1 with no row missed: {last}")
        try:
            found[bench] = common.corners_of(folder, bench, names, corners)
        except common.StudyError as problem:
            raise BlocksError(f"{shown}: {problem}") from None
    return found


def per_corner(figures, at=""):
    return {corner: values for (corner, point), values in figures.items() if point == at}


def iss_at(iss):
    """The --at value of an ISS in A, as signoff sim prints it back."""
    return f"iss={iss * 1e6:g}u"


def run_benches(out, corners):
    """Every signoff sim run of the report, one after another, each in its own folder."""
    out  = pathlib.Path(out) / "signoff"
    none = [(corner, "") for corner in corners]

    missed = []

    def run(name, bench, names, runs, corner=None, at=None):
        figures, missed_row = simulate(bench, out / name, names, runs, corner, at)
        if missed_row:
            missed.append(" ".join(part for part in (bench, corner, at) if part))
        return figures

    ideal     = iss_at(ISS)
    conveyor  = run("conveyor", "conveyor", CONVEYOR, [(corner, ideal) for corner in corners], at=ideal)
    reference = run("reference", "reference", REFERENCE, none)
    supplies  = run("reference_supplies", "reference", REFERENCE,
                    [(corner, f"vdd={vdd}") for corner in corners for vdd in SUPPLIES],
                    at=f"vdd={','.join(SUPPLIES)}")
    probe     = run("conveyor_probe", "conveyor_probe", PROBE, none)

    # conveyor at the reference's ISS
    real = {}
    for corner in corners:
        point = iss_at(reference[(corner, "")]["iss_8_ua"] * 1e-6)
        figures = run(f"conveyor_{corner}", "conveyor", CONVEYOR, [(corner, point)], corner=corner, at=point)
        real[corner] = figures[(corner, point)]

    return {
        "conveyor":  per_corner(conveyor, ideal),
        "reference": per_corner(reference),
        "supplies":  {vdd: per_corner(supplies, f"vdd={vdd}") for vdd in SUPPLIES},
        "probe":     per_corner(probe),
        "real":      real,
        "missed":    missed,
    }


# ------------------------------------------------------------------ inputs --

def reference_sizes(cells):
    """K of the reference pair and the W/L of RB from the sizing file's bias_gen cell."""
    if "bias_gen" not in cells:
        raise BlocksError("the sizing file has no bias_gen cell")
    cell    = cells["bias_gen"]
    fingers = {entry["name"]: entry["fingers"]
               for group in cell["groups"] if group["name"] == "reference_p" for entry in group["devices"]}
    lone    = {entry["name"]: entry for entry in cell["devices"]}
    missing = [name for name in ("MP1", "MP2") if name not in fingers] + ([] if "MRB" in lone else ["MRB"])
    if missing:
        raise BlocksError(f"the bias_gen cell has no {', '.join(missing)} in its reference_p group or lone devices")
    return fingers["MP2"] / fingers["MP1"], lone["MRB"]["w"] / lone["MRB"]["l"]


def resistor_size(cells):
    """(w, l, ng) of one device of the active resistor's triode pair in the sizing file."""
    if "active_res" not in cells or len(cells["active_res"]["groups"]) != 1:
        raise BlocksError("the sizing file has no active_res cell of one triode group")
    group  = cells["active_res"]["groups"][0]
    device = group["devices"][0]
    return device["w"], group["l"], device["ng"]


def ratio_limits(config=ROOT / CONFIG, names=RATIO_ROWS):
    """min and max of the conveyor's ratio rows in the sign-off configuration."""
    return {figure: tuple(common.row_bound(name, key, config, BlocksError, "the sign-off configuration")
                          for key in ("min", "max"))
            for figure, name in names.items()}


# ------------------------------------------------------------------- hand --

def gain_row(ra_kohm, rb_drop_mv, iref_ua, ix_ratio, rx_ideal_kohm, rx_real_kohm):
    """RB at its operating point, RA/RB and the gain at ideal and at real bias, at one corner."""
    if not rb_drop_mv > 0 or not iref_ua > 0:
        raise BlocksError(f"RB drop {rb_drop_mv:g} mV at Iref {iref_ua:g} µA is not a resistance")
    rb    = rb_drop_mv / iref_ua
    ideal = 20 * math.log10(equations.gain_differential(ra_kohm, rx_ideal_kohm))
    real  = 20 * math.log10(equations.gain_differential(ra_kohm, rx_real_kohm))
    return {
        "ra_kohm":       ra_kohm,
        "rb_kohm":       rb,
        "ratio":         ra_kohm / rb,
        "ix_ratio":      ix_ratio,
        "rx_ideal_kohm": rx_ideal_kohm,
        "rx_real_kohm":  rx_real_kohm,
        "gain_ideal_db": ideal,
        "gain_real_db":  real,
        "gain_shift_db": real - ideal,
    }


def iref_hand(table, corner, vdd, k, w_over_l):
    """Iref of the beta multiplier in weak inversion, with RB from the triode form."""
    if not k > 1:
        raise BlocksError(f"the reference pair's ratio K = {k:g} must be above 1")
    pmos = equations.device(table, corner, "pmos")
    n    = equations.parameter(pmos, "n0")
    temp = equations.parameter(pmos, "temp")
    drop = n * equations.thermal_voltage(temp) * math.log(k)

    # RB's source sits dV below REF, so its gate drive is VDD - VREF + dV
    rb = equations.ra_sizing(table, corner, w_over_l, vdd + drop, VREF)
    return {"iref_ua": equations.iref_beta_weak(n, temp, k, rb) * 1e6, "rb_kohm": rb / 1e3,
            "drop_mv": drop * 1e3, "n": n, "temp": temp}


def supply_hand(reference, ix_ratio, code="15"):
    """VDD and REF current of the amplifier from its blocks' figures at one code.

    Each conveyor draws its ISS source's current (the Y branch), IX (the X
    branch) and the Z copy of IX from VDD; the distribution draws ISS into the
    nmos diode and ISS into the pmos diode; the reference draws Iref in each of
    its two branches from REF and Iref into the DAC's input diode.
    """
    iss    = reference[f"iss_{code}_ua"]
    source = iss * reference["iss_source_8_ua"] / reference["iss_8_ua"]
    return 2 * (source + 2 * ix_ratio * iss) + 2 * iss + 3 * reference["iref_ua"]


def bias_hand(reference):
    """Input bias current in nA: the ISS source's current less the sink's, at code 8."""
    return abs(reference["iss_source_8_ua"] - reference["iss_8_ua"]) * 1e3


def gain_check(simulated_db, predicted_db, limit=GAIN_LIMIT):
    """The amplifier's gain against the gain predicted from the blocks, in dB."""
    gap = simulated_db - predicted_db
    return {"name": "amplifier gain at tt against RA/Rx from the blocks", "value": simulated_db,
            "reference": predicted_db, "gap": gap, "limit": limit, "corner": "tt", "passed": abs(gap) <= limit}


def spread(values):
    """Corner of the lowest and of the highest value, and the span between them."""
    low  = min(values, key=values.get)
    high = max(values, key=values.get)
    return low, high, values[high] - values[low]


# ------------------------------------------------------------------ checks --

relative_check = functools.partial(common.relative_check, error=BlocksError)


def worst_gap(probe):
    """The corner where IX/ISS from the ports departs most from the devices'."""
    return max(probe, key=lambda corner: abs(probe[corner]["ix_derived"] - probe[corner]["ix_device"]))


def probe_check(probe, limit=PROBE_LIMIT):
    """The port derivation of IX/ISS within an absolute limit of the devices at every corner."""
    if not probe:
        raise BlocksError("the probe bench gave no corner")
    corner = worst_gap(probe)
    gap    = abs(probe[corner]["ix_derived"] - probe[corner]["ix_device"])
    return {"name": "IX/ISS from the ports against the devices", "corner": corner, "gap": gap,
            "limit": limit, "passed": gap <= limit}


def failures(checks):
    lines = []
    for check in checks:
        if check["passed"]:
            continue
        if "gap" in check:
            lines.append(f"{check['name']}: {check['gap']:+.4f} at {check['corner']}, beyond {check['limit']:g}")
        else:
            lines.append(f"{check['name']}: {100 * check['error']:+.1f}%, beyond {100 * check['limit']:g}%")
    return lines


def misses(conveyor, real, gains, bands, gain_band):
    """Lines naming each corner where a ratio or the predicted gain leaves its row's limits."""
    lines = []
    for corner in conveyor:
        for figure, (low, high) in bands.items():
            for where, rows in ((f"ISS = {ISS * 1e6:g} µA", conveyor), ("the reference's ISS", real)):
                value = rows[corner][figure]
                if not low <= value <= high:
                    lines.append(f"{corner}: {RATIOS[figure]} = {value:.3f} at {where}, outside {low:g} to {high:g}")
        gain = gains[corner]
        if not gain_band[0] <= gain <= gain_band[1]:
            lines.append(f"{corner}: predicted gain {gain:.2f} dB, outside {gain_band[0]:g} to {gain_band[1]:g} dB")
    return lines


# ------------------------------------------------------------------ output --

def _reference_table(rows, corners):
    text = [
        "| corner | Iref (µA) | ISS code 0 (µA) | ISS code 8 (µA) | ISS code 15 (µA) | ISS source code 8 (µA) | "
        "RB drop (mV) | diode node (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        row = rows[corner]
        text.append(f"| {corner} | {row['iref_ua']:.3f} | {row['iss_0_ua']:.3f} | {row['iss_8_ua']:.3f} | "
                    f"{row['iss_15_ua']:.3f} | {row['iss_source_8_ua']:.3f} | {row['rb_drop_mv']:.1f} | "
                    f"{row['diode_v']:.3f} |")
    return text


def _check_line(check, unit, form):
    inside = "within" if check["passed"] else "beyond"
    return (f"{check['value']:{form}} {unit} against {check['reference']:{form}} {unit}, "
            f"{100 * check['error']:+.1f}%, {inside} ±{100 * check['limit']:g}%: "
            f"{'passes' if check['passed'] else 'fails'}.")


def _exits(missed):
    if not missed:
        return "signoff sim exited 0 for every run."
    return (f"signoff sim exited 1 for {', '.join(missed)}, where it missed a row of its own; the report reads "
            "the figures of such a run, and counts a run as failed only when it printed no figures or an error.")


BUDGET_15_UA = 28.6   # Potwell CCIA architecture, Section 4.2, code 15 at tt before corners


def _amplifier_section(corners, amplifier, rows, reference, real, checks):
    ac, supply = amplifier["ac"], amplifier["supply"]
    gain, current, bias = checks
    text = [
        "",
        "## 6. Amplifier against its blocks",
        "",
        f"signoff sim runs benches/ac.sp and benches/supply.sp on the amplifier's schematic (cells/ccia.spice) "
        "with --samples 0, at each corner without mismatch. The predicted gain is that of Section 3. The "
        "blocks' current at code 15 is 2 (ISS source + 2 IX) for the conveyors, 2 ISS for the distribution's "
        "two diodes and 3 Iref for the reference, from the reference bench's ISS at code 15 (the source "
        "scaled by its ratio to the sink at code 8) and the conveyor's IX/ISS at real bias. The input bias "
        "current is the ISS source's current less the sink's at code 8.",
        "",
        "| corner | predicted gain (dB) | gain_mid (dB) | difference (dB) | bw_mid (kHz) | "
        "current code 15, blocks (µA) | idd code 15 (µA) | difference (%) | ISS source - sink (nA) | ib (nA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        hand = supply_hand(reference[corner], real[corner]["ix_ratio"])
        idd  = supply[corner]["idd_15_ua"]
        text.append(f"| {corner} | {rows[corner]['gain_real_db']:.2f} | {ac[corner]['gain_mid_db']:.2f} | "
                    f"{ac[corner]['gain_mid_db'] - rows[corner]['gain_real_db']:+.2f} | "
                    f"{ac[corner]['bw_mid_khz']:.0f} | {hand:.2f} | {idd:.2f} | {100 * (idd / hand - 1):+.1f} | "
                    f"{bias_hand(reference[corner]):.1f} | {supply[corner]['ib_na']:.1f} |")
    text += [
        "",
        f"Gain at tt: {gain['value']:.2f} dB on the ac bench against {gain['reference']:.2f} dB from RA/Rx, "
        f"{gain['gap']:+.2f} dB, {'within' if gain['passed'] else 'beyond'} ±{gain['limit']:g} dB: "
        f"{'passes' if gain['passed'] else 'fails'}.",
        "",
        f"Supply current at code 15 at tt against the blocks' sum: {_check_line(current, 'µA', '.2f')} "
        f"The plan's budget (Potwell CCIA architecture, Section 4.2) is {BUDGET_15_UA:g} µA at ILSB = 0.2 µA "
        f"and Iref = 1 µA; the reference here gives ISS = {reference['tt']['iss_15_ua']:.3f} µA at code 15 and "
        f"Iref = {reference['tt']['iref_ua']:.3f} µA, and the bench reads "
        f"{100 * (current['value'] / BUDGET_15_UA - 1):+.1f}% on the budget.",
        "",
        f"Input bias current at tt against ISS source less sink: {_check_line(bias, 'nA', '.1f')}",
    ]
    return text


def report(corners, benches, rows, hand_iref, checks, missed, k, w_over_l, bands, gain_band, amplifier=None,
           amplifier_checks=None):
    conveyor, reference, probe, real = (benches[key] for key in ("conveyor", "reference", "probe", "real"))
    loop, hand_rx, iref, gap = checks
    supplies = sorted({CORNERS[corner]["vdd"] for corner in corners})
    text = [
        "# Block figures per corner",
        "",
        "This file is generated by potwell/analysis/blocks_report.py (make blocks) from signoff sim runs and "
        "its own ngspice runs. Every block runs on its schematic.",
        "",
        "## 1. Conveyor at ideal bias",
        "",
        f"signoff sim runs benches/conveyor.sp on one cccii with ideal ISS = {ISS * 1e6:g} µA bias rails. "
        "Rx is the secant over ±5 mV about VX = VY, the X offset is VX at zero X current, and the bandwidth "
        "is that of the Z current for a voltage at X.",
        "",
        "| corner | IX/ISS | IZ/IX | Rx (kΩ) | X offset (mV) | bandwidth (MHz) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        row = conveyor[corner]
        text.append(f"| {corner} | {row['ix_ratio']:.3f} | {row['iz_ratio']:.3f} | {row['rx_kohm']:.2f} | "
                    f"{row['x_offset_mv']:+.3f} | {row['bw_mhz']:.1f} |")
    text += [
        "",
        "## 2. Reference",
        "",
        "signoff sim runs benches/reference.sp on bias_gen alone with REF held at "
        f"{VREF:g} V. Iref is each of the two branches' share of the REF current, ISS is the current of a "
        "copy of the conveyor's ISS sink at codes 0, 8 and 15, and the ISS source is that of a copy of its "
        "ISS source at code 8. The RB drop is REF less RB's source, and the diode node is the pair's gate.",
        "",
        f"### At the corners' supply ({', '.join(f'{vdd:g}' for vdd in supplies)} V)",
        "",
    ]
    text += _reference_table(reference, corners)
    for vdd in SUPPLIES:
        text += ["", f"### At VDD = {vdd} V", ""]
        text += _reference_table(benches["supplies"][vdd], corners)
    text += [
        "",
        _exits(benches["missed"]),
        "",
        "## 3. Gain from the blocks",
        "",
        f"RA is one device of the active resistor, {benches['resistor'][0]:g}/{benches['resistor'][1]:g} µm in "
        f"{benches['resistor'][2]} fingers, at VC = VDD = {VDD:g} V with "
        "its source at REF, at VDS = 0, from ngspice. RB is the reference's resistor at its operating "
        "point, the secant RB drop / Iref. Rx at real bias is the conveyor run again at each corner's ISS "
        f"at code 8 from the reference. The ideal-bias gain is 20 log10(RA/Rx) with Rx at {ISS * 1e6:g} µA, "
        "and the predicted gain takes Rx at the real ISS.",
        "",
        "| corner | RA (kΩ) | RB (kΩ) | RA/RB | IX/ISS | ISS code 8 (µA) | Rx ideal bias (kΩ) | Rx real bias (kΩ) | "
        "ideal-bias gain (dB) | predicted gain (dB) | difference (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        row = rows[corner]
        text.append(f"| {corner} | {row['ra_kohm']:.1f} | {row['rb_kohm']:.1f} | {row['ratio']:.3f} | "
                    f"{row['ix_ratio']:.3f} | {reference[corner]['iss_8_ua']:.3f} | {row['rx_ideal_kohm']:.2f} | "
                    f"{row['rx_real_kohm']:.2f} | {row['gain_ideal_db']:.2f} | {row['gain_real_db']:.2f} | "
                    f"{row['gain_shift_db']:+.2f} |")
    text.append("")
    for key, name in (("gain_ideal_db", "ideal-bias gain"), ("gain_real_db", "predicted gain"),
                      ("ratio", "RA/RB")):
        low, high, span = spread({corner: rows[corner][key] for corner in corners})
        unit  = " dB" if key != "ratio" else ""
        shown = ".2f" if key != "ratio" else ".3f"
        text.append(f"The {name} spreads from {rows[low][key]:{shown}}{unit} ({low}) to "
                    f"{rows[high][key]:{shown}}{unit} ({high}), {span:{shown}}{unit} over the corners.")
    tt       = hand_iref['tt']
    sim_drop = reference['tt']['rb_drop_mv']
    sim_rb   = rows['tt']['rb_kohm']
    text += [
        "",
        "## 4. Second simulations",
        "",
        "### a. Conveyor Rx at tt",
        "",
        f"The loop bench runs cells/cccii_loop.spice at tt with the same ideal ISS and the Z diodes of the sizing "
        f"file. Conveyor Rx against the loop bench: {_check_line(loop, 'kΩ', '.3f')}",
        "",
        f"The hand form is 1/(gms2 + gms6) of the fitted table at {ISS * 1e6:g} µA with M2 and M6 of the sizing "
        f"file. Conveyor Rx against the hand form: {_check_line(hand_rx, 'kΩ', '.3f')}",
        "",
        "### b. Iref at tt",
        "",
        f"The hand form is the beta multiplier in weak inversion, Iref = n VT ln(K) / RB, with n = {tt['n']:.4f} "
        f"(the pmos n0 at tt, MP1's source and well both at REF), VT at {tt['temp']:g} C and K = {k:g} (MP2 over "
        f"MP1 fingers), so dV = n VT ln(K) = {tt['drop_mv']:.2f} mV. RB is the triode form of its "
        f"{w_over_l:g} W/L at a gate drive VDD - (VREF - dV), {tt['rb_kohm']:.2f} kΩ. The simulation drops "
        f"{sim_drop:.2f} mV across RB ({100 * (sim_drop / tt['drop_mv'] - 1):+.1f}% on dV), and RB at its "
        f"operating point is {sim_rb:.2f} kΩ ({100 * (sim_rb / tt['rb_kohm'] - 1):+.1f}% on the form).",
        "",
        f"Simulated Iref against the hand form: {_check_line(iref, 'µA', '.4f')}",
        "",
        "The same form at the other corners, with n0 and the triode form of each, is given for comparison; "
        "only tt is held to the tolerance.",
        "",
        "| corner | hand dV (mV) | simulated drop (mV) | hand RB (kΩ) | simulated RB (kΩ) | hand Iref (µA) | "
        "simulated Iref (µA) | difference (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    differences = {corner: 100 * (reference[corner]["iref_ua"] / hand_iref[corner]["iref_ua"] - 1)
                   for corner in corners}
    for corner in corners:
        hand, row = hand_iref[corner], reference[corner]
        text.append(f"| {corner} | {hand['drop_mv']:.2f} | {row['rb_drop_mv']:.2f} | {hand['rb_kohm']:.2f} | "
                    f"{rows[corner]['rb_kohm']:.2f} | {hand['iref_ua']:.4f} | {row['iref_ua']:.4f} | "
                    f"{differences[corner]:+.1f} |")
    low, high, _ = spread(differences)
    text += [
        "",
        f"Over the corners the simulated Iref lies from {differences[low]:+.1f}% ({low}) to "
        f"{differences[high]:+.1f}% ({high}) of the form.",
        "",
        "### c. IX/ISS from the ports",
        "",
        "benches/conveyor_probe.sp reads IX/ISS as the sign-off bench derives it from the block's VDD current, "
        "and from M2's drain current.",
        "",
        "| corner | from the ports | from M2 | difference |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        row = probe[corner]
        text.append(f"| {corner} | {row['ix_derived']:.4f} | {row['ix_device']:.4f} | "
                    f"{row['ix_derived'] - row['ix_device']:+.4f} |")
    text += [
        "",
        f"The largest difference is {gap['gap']:.4f} at {gap['corner']}, "
        f"{'within' if gap['passed'] else 'beyond'} {gap['limit']:g}: {'passes' if gap['passed'] else 'fails'}.",
        "",
        "## 5. Misses",
        "",
        "The note reads the conveyor's ratio rows ("
        + ", ".join(f"{RATIOS[figure]} {low:g} to {high:g}" for figure, (low, high) in bands.items())
        + f") at both ISS values, and the gain_mid row ({gain_band[0]:g} to {gain_band[1]:g} dB) on the predicted "
        "gain; it gates nothing.",
        "",
    ]
    text += [f"- {line}" for line in missed] if missed else ["Every corner lies within them."]
    if amplifier is not None:
        text += _amplifier_section(corners, amplifier, rows, reference, real, amplifier_checks)
    text.append("")
    return "\n".join(text)


# --------------------------------------------------------------------- cli --

def make(out, table, cells, corners, jobs=JOBS):
    """The report's text and the failures of its second simulations."""
    out = pathlib.Path(out)
    try:
        k, w_over_l = reference_sizes(cells)
        ratios      = loop_sizing.loop_ratios(cells, ("M2", "M6"))
        bands       = ratio_limits()
        gain_rows   = loop_sizing.spec_rows()
    except loop_sizing.LoopSizingError as problem:
        raise BlocksError(str(problem)) from None

    benches = run_benches(out, corners)
    benches["resistor"] = resistor_size(cells)
    ra      = hand_report.ra_at_vdd(corners, out / "ra", jobs, benches["resistor"])
    loop    = loop_bench.run(LOOP, out / "loop", ["tt"], jobs)["tt"]

    reference, conveyor, real = benches["reference"], benches["conveyor"], benches["real"]
    try:
        rows = {corner: gain_row(ra[corner], reference[corner]["rb_drop_mv"], reference[corner]["iref_ua"],
                                 conveyor[corner]["ix_ratio"], conveyor[corner]["rx_kohm"], real[corner]["rx_kohm"])
                for corner in corners}
        hand_rx   = equations.rx_sizing(table, "tt", ISS, ratios["M2"], ratios["M6"]) / 1e3
        hand_iref = {corner: iref_hand(table, corner, CORNERS[corner]["vdd"], k, w_over_l)
                     for corner in corners}
    except ValueError as problem:
        raise BlocksError(f"hand analysis cannot run: {problem}") from None

    checks = (
        relative_check("conveyor Rx against the loop bench at tt", conveyor["tt"]["rx_kohm"], loop["rx_kohm"],
                       LOOP_LIMIT),
        relative_check("conveyor Rx against the hand form at tt", conveyor["tt"]["rx_kohm"], hand_rx, FORM_LIMIT),
        relative_check("Iref against the weak-inversion form at tt", reference["tt"]["iref_ua"],
                       hand_iref["tt"]["iref_ua"], IREF_LIMIT),
        probe_check(benches["probe"]),
    )
    amplifier = amplifier_runs(out, corners)
    try:
        amplifier_checks = (
            gain_check(amplifier["ac"]["tt"]["gain_mid_db"], rows["tt"]["gain_real_db"]),
            relative_check("amplifier current at code 15 at tt against the blocks' sum",
                           amplifier["supply"]["tt"]["idd_15_ua"], supply_hand(reference["tt"], real["tt"]["ix_ratio"]),
                           SUPPLY_LIMIT),
            relative_check("input bias current at tt against ISS source less sink", amplifier["supply"]["tt"]["ib_na"],
                           bias_hand(reference["tt"]), BIAS_LIMIT),
        )
    except ValueError as problem:
        raise BlocksError(f"hand analysis cannot run: {problem}") from None
    gain_band = (gain_rows["gain_min_db"], gain_rows["gain_max_db"])
    missed    = misses(conveyor, real, {corner: rows[corner]["gain_real_db"] for corner in corners}, bands, gain_band)
    text      = report(corners, benches, rows, hand_iref, checks, missed, k, w_over_l, bands, gain_band,
                       amplifier, amplifier_checks)
    return text, failures(checks + amplifier_checks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the three blocks' figures per corner, from signoff sim and ngspice")
    parser.add_argument("--devices", default=str(devices.DEFAULT), help="fitted device table")
    parser.add_argument("--out", default="build/blocks")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    args = parser.parse_args(argv)

    try:
        if "tt" not in CORNERS:
            raise BlocksError("the specification has no corner tt")
        table   = devices.load(args.devices)
        cells   = sizing.load()
        text, failed = make(args.out, table, cells, list(CORNERS), max(1, args.jobs))
    except (BlocksError, hand_report.ReportError, loop_bench.BenchError, devices.DeviceTableError,
            sizing.SizingError) as problem:
        print(f"blocks_report: {problem}", file=sys.stderr)
        return 1

    return common.write_report(pathlib.Path(args.out) / "report.md", text, "blocks_report", failed,
                               passed="every second simulation lies within its tolerance")


if __name__ == "__main__":
    sys.exit(main())
