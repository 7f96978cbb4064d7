# ---------------------------------------------------------------------------
# noise_report.py   noise, distortion and input bias current of the amplifier
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from potwell import sizing
from potwell.analysis import common, devices, equations, ngspice, signoff_sim
from potwell.analysis.common import CORNERS, VREF, StudyError, run_figures

JOBS = 2

NOISE  = ("vn_1k_nv", "vn_10k_nv", "vn_rms_150_uv", "vn_rms_10k_uv")
THD    = ("thd_pct", "out_mv")
SUPPLY = ("ib_na",)
SWEEP  = ("peak_mv", "points")

# the conveyor's devices, whose noise the hand sum takes, and the operating
# point that the devices deck prints for the first conveyor
CONVEYOR  = ("M1", "M2", "M5", "M6", "MZT1", "MZT2", "MZB1", "MZB2", "MSRC", "MSNK")
OPERATING = tuple(f"xc1_{name.lower()}_{key}" for name in CONVEYOR for key in ("id", "gm")) + \
            ("xr_mp_gds", "z_outp_ohm")

# The diodes M1 and M5 and their feeds MSRC and MSNK move the gates of the
# X devices, so their drain noise reaches the X branch through a gm ratio.
DRIVES = {"M1": ("M2", "M1"), "MSRC": ("M2", "M1"), "M5": ("M6", "M5"), "MSNK": ("M6", "M5")}

FREQUENCY  = 1e3            # Hz, the noise row's density
BAND       = (0.5, 150.0)   # Hz, the integrated figure the hand sum is held to
SWEEP_FILE = "thd_sweep.txt"
SWEEP_FIT  = 5              # order of the polynomial through the DC transfer
TOP        = 5              # devices named in the table

# tolerances of the second methods
HAND_LIMIT    = 0.10   # the hand sum against the bench, density and band
THERMAL_LIMIT = 0.10   # the triode device's thermal noise against 4kT/R
HD3_LIMIT     = 0.10   # HD3 of the DC transfer against the thd bench
COVER_LIMIT   = 0.01   # the devices' summed noise against the output's

DEVICE_LINE = re.compile(r"^onoise_n\.xdut\.((?:x\w+\.)+x\w+)\.nsg13_hv_[np]mos(?:_([a-z]+))?\s*=\s*(\S+)\s*$")
THERMAL     = ("idid", "ididedge")


# ----------------------------------------------------------------- reading --

def device_noise(text):
    """Each device's output noise power in V2/Hz, {(instance, device): {"total": p, part: p}}.

    The kit's model prints two parts named flicker (channel and edge); their
    powers add. Any other name printed twice fails.
    """
    found = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        path, part, value = match.groups()
        *instances, device = path.split(".")
        key = (".".join(name[1:].upper() for name in instances), device[1:].upper())
        density = ngspice.number(f"noise of {'.'.join(key)}", value, StudyError)
        if density < 0:
            raise StudyError(f"noise of {'.'.join(key)} reads {density:g} V/rtHz, below zero")
        entry = (part or "total")
        powers = found.setdefault(key, {})
        if entry in powers and entry != "flicker":
            raise StudyError(f"noise of {'.'.join(key)} ({entry}) is printed twice")
        powers[entry] = powers.get(entry, 0.0) + density ** 2
    if not found:
        raise StudyError("no device noise in the ngspice output")
    lacking = sorted(".".join(key) for key, powers in found.items() if "total" not in powers)
    if lacking:
        raise StudyError(f"no total noise for {', '.join(lacking)}")
    return found


def groups_of(cells, top="ccia"):
    """(instance, device) to (cell, group) for every device of the top cell; a lone device is its own group."""
    if top not in cells or not cells[top]["instances"]:
        raise StudyError(f"the sizing file has no {top} cell of instances")
    found = {}
    for instance in cells[top]["instances"]:
        cell = cells[instance["of"]]
        for group in cell["groups"]:
            for device in group["devices"]:
                found[(instance["name"], device["name"])] = (instance["of"], group["name"])
        for device in cell["devices"]:
            found[(instance["name"], device["name"])] = (instance["of"], device["name"])
    return found


def read_sweep(text, peak_mv, points):
    """Input and differential output in V of the DC transfer written by thd_sweep.sp."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != ["v-sweep", "vd"]:
        raise StudyError(f"{SWEEP_FILE}: the header is not 'v-sweep vd'")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise StudyError(f"{SWEEP_FILE}: a line is not two numbers") from None
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise StudyError(f"{SWEEP_FILE}: a line is not two finite numbers")
    if len(values) != points:
        raise StudyError(f"{SWEEP_FILE}: {len(values)} points, the deck printed {points:g}")
    peak = peak_mv * 1e-3
    if not (np.isclose(values[0, 0], -peak, atol=1e-9) and np.isclose(values[-1, 0], peak, atol=1e-9)):
        raise StudyError(f"{SWEEP_FILE}: the sweep does not run from -{peak_mv:g} mV to {peak_mv:g} mV")
    return values[:, 0], values[:, 1]


# -------------------------------------------------------------- noise table --

def noise_table(noise, gain, mapping):
    """Input-referred power per group and per device, in V2/Hz, with the flicker and thermal parts.

    Every device of the sizing file must appear in the run, and every
    device of the run in the sizing file.
    """
    if not gain > 0:
        raise StudyError(f"the gain {gain:g} cannot refer the noise to the input")
    unknown = sorted(".".join(key) for key in noise if key not in mapping)
    missing = sorted(".".join(key) for key in mapping if key not in noise)
    if unknown:
        raise StudyError(f"noise of {', '.join(unknown)}, which the sizing file does not hold")
    if missing:
        raise StudyError(f"no noise printed for {', '.join(missing)}")
    scale = 1 / gain ** 2
    rows, groups = {}, {}
    for key, powers in noise.items():
        total   = powers["total"] * scale
        flicker = powers.get("flicker", 0.0) * scale
        thermal = sum(powers.get(part, 0.0) for part in THERMAL) * scale
        rows[key] = {"total": total, "flicker": flicker, "thermal": thermal, "group": mapping[key]}
        entry = groups.setdefault(mapping[key], {"total": 0.0, "flicker": 0.0, "thermal": 0.0, "devices": []})
        for part in ("total", "flicker", "thermal"):
            entry[part] += rows[key][part]
        entry["devices"].append(".".join(key))
    return rows, groups


def largest(rows, count=TOP):
    """The count devices of most noise, largest first; ties go by name."""
    return sorted(rows, key=lambda key: (-rows[key]["total"], key))[:count]


# -------------------------------------------------------------------- hand --

def conveyor_devices(cells):
    """Each conveyor device's type, W, L and source and body nets from the sizing file."""
    if "cccii" not in cells:
        raise StudyError("the sizing file has no cccii cell")
    cell, found = cells["cccii"], {}
    for group in cell["groups"]:
        for device in group["devices"]:
            found[device["name"]] = {"type": group["type"], "w": device["w"], "l": group["l"],
                                     "s": device["s"], "b": device["b"]}
    for device in cell["devices"]:
        found[device["name"]] = {"type": device["type"], "w": device["w"], "l": device["l"],
                                 "s": device["s"], "b": device["b"]}
    missing = [name for name in CONVEYOR if name not in found]
    if missing:
        raise StudyError(f"the cccii cell has no {', '.join(missing)}")
    return found


def resistor_ratio(cells):
    """W/L of one device of the active resistor's triode pair."""
    if "active_res" not in cells or len(cells["active_res"]["groups"]) != 1:
        raise StudyError("the sizing file has no active_res cell of one triode group")
    group = cells["active_res"]["groups"][0]
    return group["devices"][0]["w"] / group["l"]


def hand_noise(table, cells, operating, corner="tt", frequency=FREQUENCY, band=BAND):
    """The input-referred noise of the hand forms at one frequency and over one band.

    Each conveyor device's drain noise is gm^2 Svg (flicker) plus the
    channel thermal form, at the drain current of the operating point and
    the fitted table's n (n0 where the source sits on the body's rail, n_ref
    where it sits at Y or X). A noise current in the X branch or a Z mirror
    reaches the input as Rx times itself, Rx = 1/(gms2 + gms6), and the two
    conveyors add; each triode device adds 4kT/RA. The bias generator's
    noise is common to both conveyors and is left out.
    """
    parts  = conveyor_devices(cells)
    vdd    = CORNERS[corner]["vdd"]
    found  = {}
    for name in CONVEYOR:
        part   = parts[name]
        params = equations.device(table, corner, part["type"])
        temp   = equations.parameter(params, "temp")
        drain  = abs(operating[f"xc1_{name.lower()}_id"])
        n      = equations.parameter(params, "n0" if part["s"] == part["b"] else "n_ref")
        k      = equations.parameter(params, "u_cox") * part["w"] / part["l"]
        gm     = equations.gm_ekv(drain, n, k, temp)
        found[name] = {
            "drain":   drain,
            "gm":      gm,
            "gms":     equations.gms_ekv(drain, n, k, temp),
            "flicker": gm ** 2 * equations.flicker_gate(params, drain, n, part["w"], part["l"], temp, frequency),
            "band":    gm ** 2 * equations.flicker_band(params, drain, n, part["w"], part["l"], temp, *band),
            "thermal": equations.thermal_drain(drain, n, k, temp),
            "temp":    temp,
        }
    rx = 1 / (found["M2"]["gms"] + found["M6"]["gms"])
    ra = equations.ra_sizing(table, corner, resistor_ratio(cells), vdd, VREF)
    width = band[1] - band[0]
    density, integral, contributions = 0.0, 0.0, {}
    for name, entry in found.items():
        weight = 1.0
        if name in DRIVES:
            drive, diode = DRIVES[name]
            weight = (found[drive]["gm"] / found[diode]["gm"]) ** 2
        # two conveyors
        power = 2 * rx ** 2 * weight * (entry["flicker"] + entry["thermal"])
        contributions[name] = {"total": power, "flicker": 2 * rx ** 2 * weight * entry["flicker"],
                               "thermal": 2 * rx ** 2 * weight * entry["thermal"], "weight": weight}
        density  += power
        integral += 2 * rx ** 2 * weight * (entry["band"] + entry["thermal"] * width)
    resistor = 2 * rx ** 2 * equations.thermal_resistor(ra, found["M1"]["temp"])
    contributions["resistor"] = {"total": resistor, "flicker": 0.0, "thermal": resistor, "weight": 1.0}
    density  += resistor
    integral += resistor * width
    return {"devices": found, "contributions": contributions, "rx": rx, "ra": ra,
            "density": density, "integral": integral}


def hand_groups(hand, cells):
    """The hand contributions summed by the conveyor's groups, keyed as the noise table's."""
    found = {}
    mapping = {name: key for (instance, name), key in groups_of(cells).items() if instance == "C1"}
    for name, entry in hand["contributions"].items():
        key = ("active_res", "resistor") if name == "resistor" else mapping[name]
        group = found.setdefault(key, {"total": 0.0, "flicker": 0.0, "thermal": 0.0})
        for part in group:
            group[part] += entry[part]
    return found


# ------------------------------------------------------------------ checks --

def relative(name, value, reference, limit):
    return common.relative_check(name, value, reference, limit)


def thermal_check(idid_power, gds, z_ohm, temp, limit=THERMAL_LIMIT):
    """The triode device's channel thermal noise at the output against 4kT/R of its own resistance.

    A kit switch that reads negative noise when fully on prints a zero or
    less here, which fails before the ratio is taken.
    """
    if not gds > 0 or not z_ohm > 0:
        raise StudyError(f"gds = {gds:g} S and |Z| = {z_ohm:g} ohm give no resistance to hold the noise to")
    expected = equations.thermal_resistor(1 / gds, temp) * z_ohm ** 2
    if not idid_power > 0:
        return {"name": "the triode device's thermal noise against 4kT/R", "value": idid_power,
                "reference": expected, "error": -1.0, "limit": limit, "resistance": 1 / gds, "passed": False}
    check = common.relative_check("the triode device's thermal noise against 4kT/R", idid_power, expected, limit)
    check["resistance"] = 1 / gds
    return check


def hd3_of(x, y, peak, order=SWEEP_FIT):
    """HD3 in % from the cubic term of a polynomial through the DC transfer, u = x/peak.

    For y = b1 u + b3 u^3 and a sine of amplitude peak, the third harmonic
    over the fundamental is b3/(4 b1); HD2 is b2/(2 b1) the same way.
    """
    if len(x) <= order:
        raise StudyError(f"the DC transfer has {len(x)} points, too few for order {order}")
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(x) / peak, np.asarray(y), order)
    first = coefficients[1]
    if not abs(first) > 0:
        raise StudyError("the DC transfer has no linear term")
    return {"hd3_pct": 100 * abs(coefficients[3]) / (4 * abs(first)),
            "hd2_pct": 100 * abs(coefficients[2]) / (2 * abs(first)),
            "gain": first / peak, "coefficients": coefficients.tolist()}


def worst(values, greatest=True):
    """The corner of the greatest (or least) value; ties go to the first corner in order."""
    if not values:
        raise StudyError("no corner to judge")
    names = list(values)
    sign = -1 if greatest else 1
    return min(names, key=lambda name: (sign * values[name], names.index(name)))


def area_scale(shares, target_power):
    """The gate-area factor on the scalable flicker that brings the power to target_power.

    shares is (scalable power, fixed power); flicker power falls as 1/area
    at the same W/L and current. None when the fixed part alone exceeds it.
    """
    scalable, fixed = shares
    if not target_power > fixed:
        return None
    return max(1.0, scalable / (target_power - fixed))


# --------------------------------------------------------------------- run --

def run(out, cells, table, jobs=JOBS):
    out = pathlib.Path(out)

    def sim(bench, corner=None, samples=None):
        return signoff_sim.simulate(bench, out / bench, corner=corner, samples=samples, jobs=jobs)

    noise  = common.corners_of(sim("noise"), "noise", NOISE)
    thd    = common.corners_of(sim("thd"), "thd", THD)
    supply = common.corners_of(sim("supply", samples=0), "supply", SUPPLY)

    folder = sim("noise_devices", corner="tt")
    log    = folder / "spec" / "noise_devices" / "tt" / "run.log"
    if not log.is_file():
        raise StudyError("noise_devices: no run.log at tt")
    text      = log.read_text()
    operating = common.read_figures(text, OPERATING + ("gain_lin", "onoise_spectrum"))
    rows, groups = noise_table(device_noise(text), operating["gain_lin"], groups_of(cells))

    folder = sim("thd_sweep", corner="tt")
    sweep  = run_figures(folder, "thd_sweep", "tt", SWEEP)
    data   = folder / "spec" / "thd_sweep" / "tt" / SWEEP_FILE
    if not data.is_file():
        raise StudyError(f"thd_sweep: ngspice wrote no {SWEEP_FILE} at tt")
    x, y = read_sweep(data.read_text(), sweep["peak_mv"], int(sweep["points"]))
    distortion = hd3_of(x, y, sweep["peak_mv"] * 1e-3)

    try:
        hand = hand_noise(table, cells, operating)
    except (ValueError, KeyError) as problem:
        raise StudyError(f"the hand sum cannot run: {problem}") from None

    tt      = noise["tt"]
    covered = sum(row["total"] for row in rows.values())
    output  = (operating["onoise_spectrum"] / operating["gain_lin"]) ** 2
    mp      = rows[("R", "MP")]
    checks = {
        "cover":   relative("the devices' summed noise against the input noise at 1 kHz", math.sqrt(covered) * 1e9,
                            math.sqrt(output) * 1e9, COVER_LIMIT),
        "density": relative("the hand sum against the noise bench at 1 kHz", math.sqrt(hand["density"]) * 1e9,
                            tt["vn_1k_nv"], HAND_LIMIT),
        "band":    relative(f"the hand sum against the noise bench from {BAND[0]:g} Hz to {BAND[1]:g} Hz",
                            math.sqrt(hand["integral"]) * 1e6, tt["vn_rms_150_uv"], HAND_LIMIT),
        "thermal": thermal_check(mp["thermal"] * operating["gain_lin"] ** 2, operating["xr_mp_gds"],
                                 operating["z_outp_ohm"], CORNERS["tt"]["temp"]),
        "hd3":     relative("HD3 of the DC transfer against the thd bench at tt", distortion["hd3_pct"],
                            thd["tt"]["thd_pct"], HD3_LIMIT),
    }
    return {"noise": noise, "thd": thd, "supply": supply, "rows": rows, "groups": groups, "operating": operating,
            "hand": hand, "hand_groups": hand_groups(hand, cells), "distortion": distortion, "sweep": sweep,
            "checks": checks}


# ------------------------------------------------------------------ report --

def _nv(power):
    return math.sqrt(power) * 1e9


def _passes(check):
    return "passes" if check["passed"] else "fails"


def _line(check, unit, form):
    return (f"{check['value']:{form}} {unit} against {check['reference']:{form}} {unit}, "
            f"{100 * check['error']:+.1f}% (limit ±{100 * check['limit']:g}%): {_passes(check)}.")


def sizing_target(r, limit_nv, corner):
    """Shares of the input power at tt: the loop's and Z mirrors' flicker, which area lowers, and the rest."""
    scalable = sum(group["flicker"] for (cell, name), group in r["groups"].items()
                   if cell == "cccii" and name in ("conveyor_n", "conveyor_p", "z_top", "z_bottom"))
    total = sum(group["total"] for group in r["groups"].values())
    ratio = r["noise"][corner]["vn_1k_nv"] / r["noise"]["tt"]["vn_1k_nv"]
    target = (limit_nv * 1e-9 / ratio) ** 2
    return {"scalable": scalable, "fixed": total - scalable, "total": total, "ratio": ratio,
            "factor": area_scale((scalable, total - scalable), target)}


def report(r, limit_nv, ib_max, commit):
    checks, hand, operating = r["checks"], r["hand"], r["operating"]
    noise, thd, supply = r["noise"], r["thd"], r["supply"]
    text = ["# Noise, distortion and input bias current", "",
            f"Made by python -m potwell.analysis.noise_report (make noise) on commit {commit}, from signoff sim "
            "runs on the schematics.", "",
            "## 1. Noise bench, code 8", "",
            "| corner | 1 kHz (nV/rtHz) | 10 kHz (nV/rtHz) | 0.5 Hz to 150 Hz (µVrms) | 0.5 Hz to 10 kHz (µVrms) |",
            "|---|---|---|---|---|"]
    for corner, row in noise.items():
        text.append(f"| {corner} | {row['vn_1k_nv']:.1f} | {row['vn_10k_nv']:.1f} | {row['vn_rms_150_uv']:.2f} | "
                    f"{row['vn_rms_10k_uv']:.2f} |")
    most = worst({corner: row["vn_1k_nv"] for corner, row in noise.items()})
    text += ["", f"The noise row ({limit_nv:g} nV/rtHz at 1 kHz) reads {noise[most]['vn_1k_nv']:.1f} nV/rtHz at "
             f"{most}, the worst corner.", "",
             "## 2. Device noise at tt, 1 kHz, referred to the input", "",
             f"benches/noise_devices.sp prints each device's noise at the output; the gain of "
             f"{operating['gain_lin']:.3f} refers it to the input. The groups are those of the sizing file, "
             "summed over both conveyors; a lone device is a group of its own.", "",
             "| cell | group | devices | noise (nV/rtHz) | share of power (%) | flicker (%) | hand (nV/rtHz) |",
             "|---|---|---|---|---|---|---|"]
    total = sum(group["total"] for group in r["groups"].values())
    common_mode = {key: group for key, group in r["groups"].items() if key not in r["hand_groups"]}
    for key in sorted(r["hand_groups"], key=lambda key: (-r["groups"][key]["total"], key)):
        group, shown = r["groups"][key], r["hand_groups"][key]
        text.append(f"| {key[0]} | {key[1]} | {', '.join(group['devices'])} | {_nv(group['total']):.1f} | "
                    f"{100 * group['total'] / total:.1f} | {100 * group['flicker'] / group['total']:.1f} | "
                    f"{_nv(shown['total']):.1f} |")
    rest = sum(group["total"] for group in common_mode.values())
    count = sum(len(group["devices"]) for group in common_mode.values())
    cells = sorted({key[0] for key in common_mode})
    if common_mode:
        text += ["", f"The other {len(common_mode)} groups ({count} devices of {', '.join(cells)}) add "
                 f"{_nv(rest):.2e} nV/rtHz together, {100 * rest / total:.1e}% of the power, because their noise "
                 "reaches both conveyors alike and cancels in the differential output."]
    text += ["", f"The {TOP} largest devices:", ""]
    for key in largest(r["rows"]):
        row = r["rows"][key]
        text.append(f"- {'.'.join(key)} ({row['group'][1]}): {_nv(row['total']):.1f} nV/rtHz, "
                    f"{100 * row['total'] / total:.1f}% of the power, {100 * row['flicker'] / row['total']:.1f}% "
                    "of it flicker")
    text += ["", f"Sum over the devices against the input noise: {_line(checks['cover'], 'nV/rtHz', '.2f')}",
             "", "## 3. Hand sum", "",
             "Each conveyor device's drain noise is gm² Svg + 4kT gms (1/2 + 2q/3)/(1 + q) at the operating "
             "point's current, with gm, gms and q from the fitted device table and Svg = (kf_a + kf_b q)/(W L "
             "f^ef). A noise current of the X branch or a Z mirror reaches the input as Rx times itself, the "
             "diodes M1 and M5 and the ISS source and sink through the gm ratio of the X device to the diode; "
             "the two conveyors add, and each triode device adds 4kT/RA.", "",
             f"Rx = 1/(gms2 + gms6) = {hand['rx'] / 1e3:.2f} kΩ, RA = {hand['ra'] / 1e3:.1f} kΩ from the triode "
             f"form at VC = VDD.", "",
             "| device | ID (µA) | gm hand (µS) | gm simulated (µS) | weight | input, two conveyors (nV/rtHz) |",
             "|---|---|---|---|---|---|"]
    for name in CONVEYOR:
        entry, contribution = hand["devices"][name], hand["contributions"][name]
        text.append(f"| {name} | {entry['drain'] * 1e6:.3f} | {entry['gm'] * 1e6:.2f} | "
                    f"{operating[f'xc1_{name.lower()}_gm'] * 1e6:.2f} | {contribution['weight']:.3f} | "
                    f"{_nv(contribution['total']):.1f} |")
    text += [f"| triode pair | | | | | {_nv(hand['contributions']['resistor']['total']):.2f} |", "",
             f"At 1 kHz: {_line(checks['density'], 'nV/rtHz', '.1f')}",
             "",
             f"From {BAND[0]:g} Hz to {BAND[1]:g} Hz: {_line(checks['band'], 'µVrms', '.2f')}"]
    target = sizing_target(r, limit_nv, most)
    factor = target["factor"]
    text += ["", "## 4. What the noise row asks of the sizing", "",
             f"The flicker noise of the loop pairs and the Z mirrors is "
             f"{100 * target['scalable'] / target['total']:.1f}% "
             f"of the input power at tt; it falls as 1/(W L) at the same W/L and current. {most} reads "
             f"{target['ratio']:.3f} times tt at 1 kHz. With the same shares there, "
             + (f"the row holds at {most} at the present gate area." if factor == 1.0 else
                f"the gate area of those devices must grow {factor:.1f} times (W and L each {math.sqrt(factor):.2f} "
                f"times) for {limit_nv:g} nV/rtHz at {most}." if factor else
                f"the other devices alone exceed {limit_nv:g} nV/rtHz at {most}, so area on those groups cannot "
                "meet the row."),
             "", "## 5. The triode pair's thermal noise", "",
             f"MP sits at VDS = 0 with gds = {operating['xr_mp_gds'] * 1e6:.3f} µS (R = "
             f"{checks['thermal']['resistance'] / 1e3:.1f} kΩ); a current into OUTP reaches the differential "
             f"output as {operating['z_outp_ohm'] / 1e3:.1f} kΩ. Its channel thermal noise (idid) at the output "
             f"against 4kT/R through that transimpedance: {_line(checks['thermal'], 'V²/Hz', '.4e')}",
             "", "## 6. Distortion, 10 mVpp differential at 1 kHz", "",
             "| corner | THD (%) | fundamental (mV) |", "|---|---|---|"]
    for corner, row in thd.items():
        text.append(f"| {corner} | {row['thd_pct']:.4f} | {row['out_mv']:.2f} |")
    distortion = r["distortion"]
    text += ["", f"Second method at tt: a fifth-order polynomial through the DC transfer from "
             f"-{r['sweep']['peak_mv']:g} mV to {r['sweep']['peak_mv']:g} mV (benches/thd_sweep.sp, "
             f"{int(r['sweep']['points'])} points) gives HD3 = b3/(4 b1) = {distortion['hd3_pct']:.4f}% and "
             f"HD2 = {distortion['hd2_pct']:.2e}%, with a slope of {distortion['gain']:.3f} V/V. HD3 against the "
             f"thd bench: {_line(checks['hd3'], '%', '.4f')}",
             "", "## 7. Input bias current, code 8", "",
             "| corner | ib (nA) |", "|---|---|"]
    for corner, row in supply.items():
        text.append(f"| {corner} | {row['ib_na']:.2f} |")
    most_ib = worst({corner: row["ib_na"] for corner, row in supply.items()})
    text += ["", f"The largest is {supply[most_ib]['ib_na']:.2f} nA at {most_ib}, against the own stretch row "
             f"ib ({ib_max:g} nA)."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise, distortion and input bias current of the amplifier")
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cores for each signoff sim run")
    args = parser.parse_args(argv)

    try:
        limit_nv = common.row_bound("noise", "max")
        ib_max   = common.row_bound("ib", "max", common.ROOT / common.CONFIG, what="the sign-off configuration")
        result   = run(args.out, sizing.load(), devices.load(), max(1, args.jobs))
        text     = report(result, limit_nv, ib_max, common.commit_of())
    except (StudyError, sizing.SizingError, devices.DeviceTableError) as problem:
        print(f"noise_report: {problem}", file=sys.stderr)
        return 1

    failed = [check["name"] for check in result["checks"].values() if not check["passed"]]
    return common.write_report(pathlib.Path(args.out) / "report.md", text, "noise_report",
                               [f"{name} fails" for name in failed],
                               passed="every second method lies within its tolerance")


if __name__ == "__main__":
    sys.exit(main())
