# ---------------------------------------------------------------------------
# power_report.py   shutdown, start-up and PSRR of the amplifier, each beside
#                   a second simulation or a hand estimate
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import statistics
import sys

from potwell import sizing
from potwell.analysis import common, signoff_sim
from potwell.analysis.common import CORNERS, StudyError, run_figures

SUPPLIES = ("3.0", "3.6")

SHUTDOWN = ("idd_pd_0_ua", "idd_pd_15_ua", "idd_pd_ua")
BLOCKS   = ("bias_pd_ua", "conveyors_pd_ua", "resistor_pd_ua", "blocks_pd_ua")
STARTUP  = ("t_settle_us_code0", "t_settle_us_code8", "t_settle_us_code15", "t_settle_us", "error_end_pct")
PROBE    = ("nb_v", "pb_v", "ilsb_ua", "ipb_ua")
PSRR     = ("vos_mv", "asup_lin", "adm_lin", "psrr_1k_db")
STEP     = ("adm_lin", "asup_step", "psrr_step_db")
REFERENCE = ("iss_8_ua",)

# tolerances of the second simulations and the hand estimate
BLOCKS_LIMIT = 0.25     # the blocks' summed leakage against the amplifier's
STARTUP_FACTOR = 2.0    # the hand estimate against the start-up time
STEP_LIMIT_DB = 3.0     # the step on VDD against the AC figure

# gate capacitance in saturation, of the oxide capacitance over the area
SATURATION = 2.0 / 3.0
EPS_OX     = 3.9 * 8.854e-12
KIT_PARAMETERS = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
TOXO = re.compile(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_(nmos|pmos)_toxo'")


# ----------------------------------------------------------------- reading --

def samples_of(folder, bench, names, samples, corner="tt"):
    return {sample: run_figures(folder, bench, f"{corner}_sample_{sample}", names)
            for sample in range(1, samples + 1)}


def oxide(text):
    """Oxide capacitance per area, F/m2, of the hv nmos and pmos from the kit's parameter file."""
    found = {}
    for value, kind in TOXO.findall(text):
        found.setdefault(kind, float(value))
    missing = [kind for kind in ("nmos", "pmos") if kind not in found]
    if missing:
        raise StudyError(f"the kit's parameter file gives no toxo of the hv {' and '.join(missing)}")
    return {kind: EPS_OX / tox for kind, tox in found.items()}


def kit_oxide():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / KIT_PARAMETERS
    try:
        return oxide(path.read_text())
    except OSError as problem:
        raise StudyError(f"cannot read {path}: {problem.strerror}") from None


def gate_area(cells, top, net):
    """Gate area in µm2 and the device type on one net of a top cell, through its instances."""
    area, kinds = 0.0, set()
    for instance in cells[top]["instances"]:
        child = cells[instance["of"]]
        ports = dict(zip(child["ports"], instance["nets"]))
        devices = [(device, group["l"], group["type"]) for group in child["groups"] for device in group["devices"]]
        devices += [(device, device["l"], device["type"]) for device in child["devices"]]
        for device, length, kind in devices:
            if ports.get(device["g"]) == net:
                area += device["w"] * length
                kinds.add(kind)
    if not area:
        raise StudyError(f"no gate of {top} sits on {net}")
    if len(kinds) != 1:
        raise StudyError(f"the gates on {net} are of both types")
    return area, kinds.pop()


# -------------------------------------------------------------------- hand --

def startup_hand(probe, areas, cox, vdd):
    """Start-up at code 0: NB charged from VSS by the DAC's unit, then PB pulled from VDD.

    Each rail's charge is the saturation gate capacitance (2/3 Cox W L) of
    every gate on it times its swing, and its current is the one that
    the operating point gives the rail's diode.
    """
    (area_nb, kind_nb), (area_pb, kind_pb) = areas["NB"], areas["PB"]
    for name in ("ilsb_ua", "ipb_ua"):
        if not probe[name] > 0:
            raise StudyError(f"{name} = {probe[name]:g} µA is no charging current")
    c_nb = SATURATION * cox[kind_nb] * area_nb * 1e-12
    c_pb = SATURATION * cox[kind_pb] * area_pb * 1e-12
    t_nb = c_nb * probe["nb_v"] / (probe["ilsb_ua"] * 1e-6)
    t_pb = c_pb * (vdd - probe["pb_v"]) / (probe["ipb_ua"] * 1e-6)
    return {"c_nb_pf": c_nb * 1e12, "c_pb_pf": c_pb * 1e12, "t_nb_us": t_nb * 1e6, "t_pb_us": t_pb * 1e6,
            "t_us": (t_nb + t_pb) * 1e6}


def factor_check(simulated, hand, factor=STARTUP_FACTOR):
    if not simulated > 0 or not hand > 0:
        raise StudyError(f"start-up times {simulated:g} µs and {hand:g} µs cannot be compared")
    ratio = hand / simulated
    return {"ratio": ratio, "passed": 1 / factor <= ratio <= factor}


def psrr_bound(adm, offsets_mv, iss_low, iss_high, vdd_low, vdd_high):
    """Adm / (3 sigma of the output offset x dlnISS/dVDD), in dB, and its parts."""
    if len(offsets_mv) < 2:
        raise StudyError("the offset's spread needs two samples or more")
    if not (iss_low > 0 and iss_high > 0 and vdd_high > vdd_low):
        raise StudyError("ISS at the two supplies gives no slope")
    slope = math.log(iss_high / iss_low) / (vdd_high - vdd_low)
    sigma = statistics.pstdev(offsets_mv) * 1e-3
    return {"slope": slope, "sigma_mv": sigma * 1e3, "bound_db": 20 * math.log10(adm / (3 * sigma * slope))}


# --------------------------------------------------------------------- run --

def run(out, cells, cox):
    out = pathlib.Path(out)
    sim = signoff_sim.simulate
    samples = int(common.row_bound("psrr", "samples", common.ROOT / common.CONFIG, what="the sign-off configuration"))
    shutdown  = common.corners_of(sim("shutdown", out / "shutdown"), "shutdown", SHUTDOWN, suffix="_temp_27")
    blocks    = run_figures(sim("shutdown_blocks", out / "shutdown_blocks", corner="tt"), "shutdown_blocks", "tt",
                            BLOCKS)
    startup   = common.corners_of(sim("startup", out / "startup", samples=0), "startup", STARTUP)
    probe     = run_figures(sim("startup_probe", out / "startup_probe", corner="tt"), "startup_probe", "tt", PROBE)
    psrr      = samples_of(sim("psrr", out / "psrr", corner="tt", samples=samples), "psrr", PSRR, samples)
    step      = samples_of(sim("psrr_step", out / "psrr_step", corner="tt", samples=samples), "psrr_step", STEP,
                           samples)
    supplies  = sim("reference", out / "reference", corner="tt", at=f"vdd={','.join(SUPPLIES)}")
    reference = {vdd: run_figures(supplies, "reference", f"tt_vdd_{vdd}", REFERENCE) for vdd in SUPPLIES}

    vdd   = CORNERS["tt"]["vdd"]
    areas = {net: gate_area(cells, "ccia", net) for net in ("NB", "PB")}
    hand  = startup_hand(probe, areas, cox, vdd)
    worst = common.worst_sample(psrr, "psrr_1k_db")
    bound = psrr_bound(statistics.fmean(psrr[s]["adm_lin"] for s in psrr),
                       [psrr[s]["vos_mv"] for s in psrr],
                       reference[SUPPLIES[0]]["iss_8_ua"], reference[SUPPLIES[1]]["iss_8_ua"],
                       float(SUPPLIES[0]), float(SUPPLIES[1]))
    checks = {
        "blocks":  common.relative_check("the blocks' leakage against the amplifier's", blocks["blocks_pd_ua"],
                                         shutdown["tt"]["idd_pd_15_ua"], BLOCKS_LIMIT),
        "startup": factor_check(startup["tt"]["t_settle_us_code0"], hand["t_us"]),
        "step":    {"gap": step[worst]["psrr_step_db"] - psrr[worst]["psrr_1k_db"]},
    }
    checks["step"]["passed"] = abs(checks["step"]["gap"]) <= STEP_LIMIT_DB
    return {"shutdown": shutdown, "blocks": blocks, "startup": startup, "probe": probe, "psrr": psrr,
            "step": step, "worst": worst, "bound": bound, "hand": hand, "areas": areas, "cox": cox,
            "checks": checks}


# ------------------------------------------------------------------ report --

def _passes(check):
    return "passes" if check["passed"] else "fails"


def report(r):
    checks, hand, probe = r["checks"], r["hand"], r["probe"]
    tt_down, worst = r["shutdown"]["tt"], r["worst"]
    text = ["# Power-down, start-up and supply rejection", "",
            "Made by python -m potwell.analysis.power_report (make power) from signoff sim runs on the "
            "schematics.", "",
            "## 1. Shutdown, PD at VDD, 27 C", "",
            "| corner | code 0 (pA) | code 15 (pA) |", "|---|---|---|"]
    for corner, row in r["shutdown"].items():
        text.append(f"| {corner} | {row['idd_pd_0_ua'] * 1e6:.2f} | {row['idd_pd_15_ua'] * 1e6:.2f} |")
    blocks = r["blocks"]
    text += ["", f"Each block alone in power-down at tt, code 15 (benches/shutdown_blocks.sp): bias generator "
             f"{blocks['bias_pd_ua'] * 1e6:.3f} pA, the two conveyors {blocks['conveyors_pd_ua'] * 1e6:.3f} pA, "
             f"the triode pair {blocks['resistor_pd_ua'] * 1e6:.4f} pA, {blocks['blocks_pd_ua'] * 1e6:.3f} pA "
             f"in all against {tt_down['idd_pd_15_ua'] * 1e6:.3f} pA for the amplifier, "
             f"{100 * checks['blocks']['error']:+.1f}% (limit ±{100 * BLOCKS_LIMIT:g}%): "
             f"{_passes(checks['blocks'])}.",
             "", "## 2. Start-up from PD, 10 mV differential input", "",
             "| corner | code 0 (µs) | code 8 (µs) | code 15 (µs) | longest (µs) |", "|---|---|---|---|---|"]
    for corner, row in r["startup"].items():
        text.append(f"| {corner} | {row['t_settle_us_code0']:.2f} | {row['t_settle_us_code8']:.2f} | "
                    f"{row['t_settle_us_code15']:.2f} | {row['t_settle_us']:.2f} |")
    (a_nb, k_nb), (a_pb, k_pb) = r["areas"]["NB"], r["areas"]["PB"]
    text += ["", "Hand estimate at tt, code 0: NB is charged from VSS by the DAC's unit current into MND, and PB "
             "is pulled from VDD by MNP's copy of it once NB carries current. Each rail's capacitance is "
             f"2/3 Cox W L of the gates on it (Cox from the kit's toxo: {r['cox']['nmos'] * 1e3:.3f} fF/µm² "
             f"nmos, {r['cox']['pmos'] * 1e3:.3f} fF/µm² pmos).", "",
             f"- NB: {a_nb:g} µm² of {k_nb} gate, {hand['c_nb_pf']:.3f} pF, {probe['nb_v']:.3f} V at "
             f"{probe['ilsb_ua']:.4f} µA: {hand['t_nb_us']:.2f} µs",
             f"- PB: {a_pb:g} µm² of {k_pb} gate, {hand['c_pb_pf']:.3f} pF, "
             f"{CORNERS['tt']['vdd'] - probe['pb_v']:.3f} V at {probe['ipb_ua']:.4f} µA: "
             f"{hand['t_pb_us']:.2f} µs",
             f"- hand estimate {hand['t_us']:.2f} µs against {r['startup']['tt']['t_settle_us_code0']:.2f} µs "
             f"simulated, a ratio of {checks['startup']['ratio']:.2f} (limit a factor of {STARTUP_FACTOR:g}): "
             f"{_passes(checks['startup'])}.",
             "", "## 3. PSRR at 1 kHz, code 8, 40 samples at tt", ""]
    values = {s: r["psrr"][s]["psrr_1k_db"] for s in r["psrr"]}
    bound  = r["bound"]
    text += [f"The psrr bench reads {min(values.values()):.1f} dB (sample {worst}) to {max(values.values()):.1f} dB. "
             f"Without mismatch the supply reaches the differential output only as solver residue.", "",
             f"Second simulation at sample {worst}: a 10 mV step on VDD read at the output 40 µs later "
             f"(benches/psrr_step.sp) gives {r['step'][worst]['psrr_step_db']:.2f} dB against "
             f"{values[worst]:.2f} dB, {checks['step']['gap']:+.2f} dB (limit ±{STEP_LIMIT_DB:g} dB): "
             f"{_passes(checks['step'])}.", "",
             "Hand bound: the supply moves ISS through RB, whose gate sits at VDD, and the differential output "
             "offset of a sample scales with ISS, so the supply's gain is about |offset| dlnISS/dVDD. With "
             f"dlnISS/dVDD = {bound['slope']:.3f} /V from the reference bench at {SUPPLIES[0]} V and "
             f"{SUPPLIES[1]} V at tt, and the offset's spread of {bound['sigma_mv']:.1f} mV over the 40 samples, "
             f"PSRR at three times that spread is {bound['bound_db']:.1f} dB.", ""]
    text += ["| sample | offset (mV) | psrr bench (dB) | offset form (dB) |", "|---|---|---|---|"]
    for sample in sorted(values, key=lambda key: (values[key], key))[:8]:
        row  = r["psrr"][sample]
        form = 20 * math.log10(row["adm_lin"] / (abs(row["vos_mv"]) * 1e-3 * bound["slope"]))
        text.append(f"| {sample} | {row['vos_mv']:+.1f} | {row['psrr_1k_db']:.1f} | {form:.1f} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="shutdown, start-up and PSRR of the amplifier")
    parser.add_argument("--out", default="build/power")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    try:
        result = run(out, sizing.load(), kit_oxide())
    except (StudyError, sizing.SizingError) as problem:
        print(f"power_report: {problem}", file=sys.stderr)
        return 1

    failed = [name for name, check in result["checks"].items() if not check["passed"]]
    return common.write_report(out / "report.md", report(result), "power_report",
                               [f"{failure} fails" for failure in failed])


if __name__ == "__main__":
    sys.exit(main())
