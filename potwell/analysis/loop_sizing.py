# ---------------------------------------------------------------------------
# loop_sizing.py   conveyor loop and ISS bias devices from the specification
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

from scipy import optimize

from potwell import sizing
from potwell.analysis import common, devices, equations
from potwell.analysis.common import ISS, LIMITS, VREF

SIZING  = sizing.SIZING
BEGIN   = "# begin loop_sizing"
END     = "# end loop_sizing"

# ------------------------------------------------------------- conditions --

VDD     = 3.3
CORNER  = "tt"

# load of each output until the extracted net gives it
CB      = 1e-12

# active resistor, one triode device at VC = VDD
RA_W    = 0.6
RA_L    = 5.0

# loop devices: L = 1 um and 5 um fingers, an even count per device
LOOP_L        = 1.0
LOOP_FINGER_W = 5.0

# ISS source and sink: long channels for output resistance, and a saturation
# voltage of at most this share of the worst headroom at mid code
BIAS_L        = 4.0
BIAS_FINGER_W = 5.0
BIAS_SHARE    = 0.5


class LoopSizingError(RuntimeError):
    """The loop cannot be sized from its inputs."""


# ------------------------------------------------------------------ inputs --

def spec_rows(path=LIMITS):
    """The gain window in dB and the least bandwidth in Hz at mid code."""
    def bound(name, key):
        return common.row_bound(name, key, path, LoopSizingError)

    gain_min = bound("gain_mid", "min")
    gain_max = bound("gain_mid", "max")
    if not gain_min < gain_max:
        raise LoopSizingError(f"the gain_mid row's window {gain_min:g} to {gain_max:g} dB is empty")
    return {"gain_min_db": gain_min, "gain_max_db": gain_max,
            "bandwidth_min_hz": bound("bandwidth_mid", "min") * 1e3}


# -------------------------------------------------------------- loop sizes --

def loop_ratios(cells, names=("M1", "M2", "M5", "M6")):
    """W/L of the named loop devices from the sizing file's cccii_loop cell."""
    if "cccii_loop" not in cells:
        raise LoopSizingError("the sizing file has no cccii_loop cell")
    ratios = {}
    for group in cells["cccii_loop"]["groups"]:
        for entry in group["devices"]:
            ratios[entry["name"]] = entry["w"] / group["l"]
    missing = [name for name in names if name not in ratios]
    if missing:
        raise LoopSizingError(f"the cccii_loop cell has no {', '.join(missing)}")
    return {name: ratios[name] for name in names}


def ra_corner(table, corner):
    """RA of the active resistor's triode device at VC = VDD, in ohm."""
    return equations.ra_sizing(table, corner, RA_W / RA_L, VDD, VREF)


def gains(table, corners, w_over_l2, w_over_l6=None, iss=ISS):
    """Gain RA/Rx in dB at each corner; (W/L)6 defaults to equal inversion with M2."""
    if w_over_l6 is None:
        w_over_l6 = pmos_scale(table) * w_over_l2
    return {corner: 20 * math.log10(ra_corner(table, corner)
                                    / equations.rx_sizing(table, corner, iss, w_over_l2, w_over_l6))
            for corner in corners}


def midpoint(values):
    """Middle of the spread of a set of figures."""
    values = list(values)
    if not values:
        raise LoopSizingError("no corner to size at")
    return (max(values) + min(values)) / 2


def bandwidth_check(table, spec, corners):
    """The largest RA over the corners against the bandwidth row's bound."""
    bound = 1 / (2 * math.pi * spec["bandwidth_min_hz"] * CB)
    worst = max(corners, key=lambda corner: ra_corner(table, corner))
    ra    = ra_corner(table, worst)
    if ra > bound:
        raise LoopSizingError(f"RA = {ra / 1e3:.1f} kOhm at {worst} puts the pole below "
                              f"{spec['bandwidth_min_hz'] / 1e3:g} kHz with {CB * 1e12:g} pF")
    return worst, ra, bound


def pmos_scale(table):
    """(W/L)6 over (W/L)2 for equal inversion of M2 and M6 at tt."""
    nmos = equations.device(table, CORNER, "nmos")
    pmos = equations.device(table, CORNER, "pmos")
    return (equations.parameter(nmos, "n_ref") * equations.parameter(nmos, "u_cox")
            / (equations.parameter(pmos, "n_ref") * equations.parameter(pmos, "u_cox")))


def solve_w_over_l(table, corners, centre, iss=ISS):
    """(W/L)2 that puts the middle of the gain's corner spread at centre dB."""
    def miss(w_over_l):
        return midpoint(gains(table, corners, w_over_l, iss=iss).values()) - centre

    low, high = 1e-2, 1e4
    if miss(high) < 0:
        raise LoopSizingError(f"{centre:g} dB needs Rx below the weak-inversion floor at ISS = {iss * 1e6:g} uA")
    if miss(low) > 0:
        raise LoopSizingError(f"{centre:g} dB needs W/L of M2 below {low:g}")
    return optimize.brentq(miss, low, high, xtol=1e-9, rtol=1e-12)


def fingers_for(width, finger_w, round_up=False):
    """An even finger count of at least 2 for a width in um."""
    halves = width / (2 * finger_w)
    count  = 2 * (math.ceil(halves - 1e-9) if round_up else round(halves))
    return max(2, count)


# -------------------------------------------------------------- headroom --

def gate_source(table, corner, kind, drain, w_over_l, vsb):
    """|VGS| in V that carries drain in saturation, from the EKV fit."""
    params = equations.device(table, corner, kind)
    n      = equations.parameter(params, "n_ref")
    temp   = equations.parameter(params, "temp")
    specific = equations.specific_current(n, equations.parameter(params, "u_cox") * w_over_l, temp)
    vth    = equations.threshold(table, corner, kind, vsb)
    root   = math.sqrt(drain / specific)
    return vth + 2 * n * equations.thermal_voltage(temp) * math.log(math.expm1(root))


def saturation_voltage(coefficient, temp):
    """VDSsat = VT (2 sqrt(IC + 1/4) + 3) in V, all-region."""
    return equations.thermal_voltage(temp) * (2 * math.sqrt(coefficient + 0.25) + 3)


def headroom(table, corner, n_w_over_l, p_w_over_l, iss=ISS):
    """Nodes A and B and the room left to the ISS source and sink, in V."""
    node_a = VREF + gate_source(table, corner, "nmos", iss, n_w_over_l, VREF)
    node_b = VREF - gate_source(table, corner, "pmos", iss, p_w_over_l, VREF)
    return {"va": node_a, "vb": node_b, "source": VDD - node_a, "sink": node_b}


def bias_device(table, corners, kind, side, n_w_over_l, p_w_over_l):
    """Fingers of the ISS source (pmos) or sink (nmos) at the worst headroom."""
    rooms = {corner: headroom(table, corner, n_w_over_l, p_w_over_l)[side] for corner in corners}
    worst = min(rooms, key=rooms.get)
    if not rooms[worst] > 0:
        raise LoopSizingError(f"the ISS {side} has no headroom at {worst} ({rooms[worst]:.3f} V)")
    params = equations.device(table, worst, kind)
    temp   = equations.parameter(params, "temp")
    allowed = BIAS_SHARE * rooms[worst]
    root   = (allowed / equations.thermal_voltage(temp) - 3) / 2
    if root <= 0.5:
        raise LoopSizingError(f"the ISS {side} needs VDSsat below {allowed:.3f} V at {worst}, "
                              f"beneath the weak-inversion floor of 4 VT")
    coefficient = root ** 2 - 0.25
    unit = equations.specific_current(equations.parameter(params, "n_ref"),
                                      equations.parameter(params, "u_cox"), temp)
    width = ISS / (coefficient * unit) * BIAS_L
    return {"type": kind, "fingers": fingers_for(width, BIAS_FINGER_W, round_up=True),
            "finger_w": BIAS_FINGER_W, "l": BIAS_L, "corner": worst, "room": rooms[worst],
            "ic_limit": coefficient}


def bias_figures(table, corner, device, iss=ISS):
    """IC and VDSsat of a bias device at one corner and current."""
    params = equations.device(table, corner, device["type"])
    temp   = equations.parameter(params, "temp")
    w_over_l = device["fingers"] * device["finger_w"] / device["l"]
    coefficient = equations.inversion_coefficient(iss, equations.parameter(params, "n_ref"),
                                                  equations.parameter(params, "u_cox") * w_over_l, temp)
    return coefficient, saturation_voltage(coefficient, temp)


# ----------------------------------------------------------------- derive --

def derive(table, spec, corners):
    """Every size the loop and its ISS source and sink take, with the figures behind them."""
    try:
        centre = (spec["gain_min_db"] + spec["gain_max_db"]) / 2
        worst, ra_worst, bound = bandwidth_check(table, spec, corners)
        w_over_l2 = solve_w_over_l(table, corners, centre)
        scale = pmos_scale(table)
        n_fingers = fingers_for(w_over_l2 * LOOP_L, LOOP_FINGER_W)
        p_fingers = fingers_for(scale * w_over_l2 * LOOP_L, LOOP_FINGER_W)
        n_w_over_l = n_fingers * LOOP_FINGER_W / LOOP_L
        p_w_over_l = p_fingers * LOOP_FINGER_W / LOOP_L
        source = bias_device(table, corners, "pmos", "source", n_w_over_l, p_w_over_l)
        sink   = bias_device(table, corners, "nmos", "sink", n_w_over_l, p_w_over_l)
        spread = gains(table, corners, n_w_over_l, p_w_over_l)
    except (ValueError, KeyError, devices.DeviceTableError) as problem:
        raise LoopSizingError(f"the loop cannot be sized: {problem}") from None
    return {
        "gain_db": centre, "gains_db": spread,
        "ra_worst_corner": worst, "ra_worst": ra_worst, "ra_bound": bound,
        "w_over_l2_exact": w_over_l2, "w_over_l6_exact": scale * w_over_l2,
        "loop_n": {"fingers": n_fingers, "finger_w": LOOP_FINGER_W, "l": LOOP_L},
        "loop_p": {"fingers": p_fingers, "finger_w": LOOP_FINGER_W, "l": LOOP_L},
        "iss_source": source, "iss_sink": sink,
    }


# ----------------------------------------------------------- sizing file --

def _group(name, cell, kind, entry, rings, devices):
    """One [[group]] of the generated part; devices are (name, d, g, s, b)."""
    lines = ["[[group]]", f'name     = "{name}"', f'cell     = "{cell}"']
    if kind is not None:
        lines.append(f'kind     = "{kind}"')
    lines += [
        f'type     = "{entry["type"]}"',
        f"l        = {entry['l']:.1f}",
        f"finger_w = {entry['finger_w']:.1f}",
        "dummies  = 1",
        f"rings    = [{', '.join(f'{chr(34)}{ring}{chr(34)}' for ring in rings)}]",
        "devices  = [",
    ]
    width = max(len(d) for _, d, _, _, _ in devices)
    for device, drain, gate, source, body in devices:
        drain = f'"{drain}",'
        lines.append(f'    {{ name = "{device}", fingers = {entry["fingers"]}, d = {drain:<{width + 4}}'
                     f'g = "{gate}", s = "{source}", b = "{body}" }},')
    return lines + ["]", ""]


def _device(name, cell, entry, drain, gate, source, body):
    """One [[device]] of the generated part."""
    return [
        "[[device]]",
        f'name     = "{name}"',
        f'cell     = "{cell}"',
        f'type     = "{entry["type"]}"',
        f"fingers  = {entry['fingers']}",
        f"finger_w = {entry['finger_w']:.1f}",
        f"l        = {entry['l']:.1f}",
        f'd        = "{drain}"',
        f'g        = "{gate}"',
        f's        = "{source}"',
        f'b        = "{body}"',
        "",
    ]


def block(sizes):
    """The sizing file's generated part: loop groups, ISS devices and [conveyor]."""
    n = dict(sizes["loop_n"], type="nmos")
    p = dict(sizes["loop_p"], type="pmos")
    source, sink = sizes["iss_source"], sizes["iss_sink"]

    def bias(entry):
        return (f'{{ type = "{entry["type"]}", fingers = {entry["fingers"]}, '
                f'finger_w = {entry["finger_w"]:.1f}, l = {entry["l"]:.1f} }}')

    n_pair = [("M1", "A", "A", "Y", "VSS"), ("M2", "ZT", "A", "X", "VSS")]
    p_pair = [("M5", "B", "B", "Y", "VDD"), ("M6", "ZB", "B", "X", "VDD")]
    return "\n".join([
        BEGIN,
        "# generated by potwell/analysis/loop_sizing.py from the specification and",
        "# the fitted device table; do not edit, run make loop-sizing",
        "",
        *_group("loop_n", "cccii_loop", None, n, ["ptap"], n_pair),
        *_group("loop_p", "cccii_loop", None, p, ["ntap", "ptap"], p_pair),
        "# the conveyor's loop, ISS source (gate PB) and ISS sink (gate NB)",
        "",
        *_group("conveyor_n", "cccii", "pair", n, ["ptap"], n_pair),
        *_group("conveyor_p", "cccii", "pair", p, ["ntap", "ptap"], p_pair),
        *_device("MSRC", "cccii", source, "A", "PB", "VDD", "VDD"),
        *_device("MSNK", "cccii", sink, "B", "NB", "VSS", "VSS"),
        "# distribution diodes of the bias generator, each the size of the device",
        "# it feeds, so ISS is copied at unity; MNP's drain NC sits under the",
        "# cascode MNC",
        "",
        *_group("distribution", "bias_gen", "mirror", sink, ["ptap"],
                [("MND", "NB", "NB", "VSS", "VSS"), ("MNP", "NC", "NB", "VSS", "VSS")]),
        *_device("MPP", "bias_gen", source, "PB", "PB", "VDD", "VDD"),
        "# ISS at mid code and the ISS source and sink, for the hand analysis",
        "[conveyor]",
        f"iss_ua     = {ISS * 1e6:.1f}",
        f"iss_source = {bias(source)}",
        f"iss_sink   = {bias(sink)}",
        END,
    ])


def generated(text):
    """The generated part of a sizing file's text."""
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise LoopSizingError(f"the sizing file holds {len(found)} generated loop parts, not one")
    return found[0], pattern


def write(sizes, path=SIZING):
    path = pathlib.Path(path)
    text = path.read_text()
    _, pattern = generated(text)
    path.write_text(pattern.sub(lambda match: block(sizes), text))


def stale(sizes, path=SIZING):
    """True when the sizing file's generated part differs from the derivation."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopSizingError(f"cannot read the sizing file {path}: {error.strerror}") from None
    part, _ = generated(text)
    return part != block(sizes)


# --------------------------------------------------------------------- cli --

def summary(sizes, table, corners):
    n, p = sizes["loop_n"], sizes["loop_p"]
    spread = sizes["gains_db"]
    low, high = min(spread, key=spread.get), max(spread, key=spread.get)
    lines = [
        f"RA of one {RA_W:g}/{RA_L:g} um triode device at VC = {VDD:g} V: {ra_corner(table, CORNER) / 1e3:.1f} kOhm "
        f"at {CORNER}",
        f"largest RA {sizes['ra_worst'] / 1e3:.1f} kOhm at {sizes['ra_worst_corner']}, "
        f"bound {sizes['ra_bound'] / 1e3:.1f} kOhm from the bandwidth row with {CB * 1e12:g} pF",
        f"gain spread centred on {sizes['gain_db']:.1f} dB at W/L of M2 {sizes['w_over_l2_exact']:.2f} "
        f"and of M6 {sizes['w_over_l6_exact']:.2f}",
        f"M1, M2: {n['fingers']} x {n['finger_w']:g}/{n['l']:g} um; M5, M6: {p['fingers']} x "
        f"{p['finger_w']:g}/{p['l']:g} um; gain {spread[low]:.2f} dB ({low}) to {spread[high]:.2f} dB ({high})",
    ]
    for side in ("iss_source", "iss_sink"):
        entry = sizes[side]
        coefficient, vdsat = bias_figures(table, entry["corner"], entry)
        lines.append(f"{side}: {entry['type']} {entry['fingers']} x {entry['finger_w']:g}/{entry['l']:g} um, "
                     f"IC {coefficient:.2f} and VDSsat {vdsat:.3f} V against {entry['room']:.3f} V "
                     f"of headroom at {entry['corner']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the conveyor loop and its ISS source and sink")
    parser.add_argument("--devices", default=str(devices.DEFAULT), help="fitted device table")
    parser.add_argument("--limits", default=str(LIMITS), help="specification")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing file")
    parser.add_argument("--write", action="store_true", help="write the sizes into the sizing file")
    args = parser.parse_args(argv)

    try:
        table   = devices.load(args.devices, args.limits)
        corners = common.corners(args.limits, devices.DeviceTableError)
        sizes   = derive(table, spec_rows(args.limits), corners)
        print(summary(sizes, table, corners))
        if args.write:
            write(sizes, args.sizing)
            print(f"wrote {args.sizing}")
        elif stale(sizes, args.sizing):
            print(f"loop_sizing: {args.sizing} does not hold these sizes; run with --write", file=sys.stderr)
            return 1
    except (LoopSizingError, devices.DeviceTableError) as problem:
        print(f"loop_sizing: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
