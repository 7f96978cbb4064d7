# ---------------------------------------------------------------------------
# cmrr_study.py   the K1 - K2 hand form at the worst schematic cmrr samples
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy

from potwell.analysis import common, ngspice, signoff_sim
from potwell.analysis.common import CORNERS, StudyError

ROW   = "cmrr"
BENCH = "cmrr"
PROBE = "cmrr_probe"
RUN   = pathlib.Path("build") / "extraction" / "cmrr_schematic"

# The hand form and the simulation of one sample agree within 6 dB, a factor
# of 2 in the common-mode gain.
HAND_LIMIT_DB = 6.0

# the probe deck and the cmrr bench read one sample alike to this
SAME_DB = 0.01

DEVICES    = ("msrc", "msnk", "m1", "m2", "m5", "m6", "mzt1", "mzb1")
PARAMETERS = ("gm", "gds", "gmb")
CONVEYORS  = ("c1", "c2")
SAMPLE     = re.compile(r"^(\w+) sample (\d+)$")


# ------------------------------------------------------------------- run --

def read_values(text, corners, samples, row=ROW, netlist="schematic"):
    """{corner: {sample: dB}} of the row's runs on one netlist (schematic or layout) in signoff's values.csv."""
    lines = text.splitlines()
    if not lines or lines[0].split(",")[:5] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyError("values.csv has no header row,where,value,unit,netlist")
    found = {corner: {} for corner in corners}
    for record in csv.DictReader(lines):
        if record.get("row") != row or record.get("netlist") != netlist:
            continue
        match = SAMPLE.match(record.get("where") or "")
        if not match or match.group(1) not in found:
            raise StudyError(f"values.csv: row {row} at {record.get('where')!r}, not a sample of "
                             f"{', '.join(corners)}")
        corner, sample = match.group(1), int(match.group(2))
        if sample in found[corner]:
            raise StudyError(f"values.csv: {corner} sample {sample} is given twice")
        try:
            value = float(record.get("value"))
        except (TypeError, ValueError):
            raise StudyError(f"values.csv: {corner} sample {sample} has no number: {record.get('value')!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"values.csv: {corner} sample {sample} is not finite")
        found[corner][sample] = value

    expected = set(range(1, samples + 1))
    for corner, values in found.items():
        missing = sorted(expected - set(values))
        extra   = sorted(set(values) - expected)
        if missing or extra:
            raise StudyError(f"values.csv: {corner} holds {len(values)} samples of row {row}, not 1 to {samples}"
                             + (f"; missing {missing[:5]}" if missing else "") + (f"; extra {extra[:5]}" if extra else ""))
    return found


def read_run(folder, corners, samples):
    """The row's samples of a signoff sim run of the cmrr bench on the schematic, and the worst of them."""
    table = pathlib.Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"no {table}: run make extraction first, whose schematic cmrr run this reads")
    values = read_values(table.read_text(), corners, samples)
    least = min((value, corner, sample) for corner, found in values.items() for sample, value in found.items())
    return values, (least[1], least[2])


def probe_names():
    return ["cmrr_1k_db", "acm_re", "adm_re"] + [f"{c}_{d}_{p}" for c in CONVEYORS for d in DEVICES
                                                  for p in PARAMETERS]


# -------------------------------------------------------------------- hand --

def k_factor(figures, conveyor):
    """The X-over-Y voltage transfer K of one conveyor with X open (the reference paper, Eq. 12).

    Small-signal nodes A, B, X and the Z mirror diodes ZT and ZB, Y driven by
    1 V, the bias rails and supplies still. Each device's drain current is
    gm vgs + gds vds + gmb vbs, with the bodies of the nmos at VSS and of
    the pmos at VDD, both still.
    """
    def g(device, parameter):
        value = figures[f"{conveyor}_{device}_{parameter}"]
        if value < 0:
            raise StudyError(f"{conveyor} {device} {parameter} = {value:g} is negative")
        return value

    A, B, X, ZT, ZB = range(5)
    matrix = numpy.zeros((5, 5))
    drive  = numpy.zeros(5)

    # A: the ISS source's output conductance and the diode M1 from A to Y
    matrix[A, A] = g("msrc", "gds") + g("m1", "gm") + g("m1", "gds")
    drive[A]     = g("m1", "gm") + g("m1", "gds") + g("m1", "gmb")
    # B: the ISS sink's output conductance and the diode M5 from B to Y
    matrix[B, B] = g("msnk", "gds") + g("m5", "gm") + g("m5", "gds")
    drive[B]     = g("m5", "gm") + g("m5", "gds") + g("m5", "gmb")

    def into(row, device, gate, drain):
        # the drain current of an X device, flowing out of its drain node into X
        matrix[row, gate]  += g(device, "gm")
        matrix[row, X]     -= g(device, "gm") + g(device, "gds") + g(device, "gmb")
        matrix[row, drain] += g(device, "gds")

    # X open: the currents of M2 and M6 into X sum to zero
    into(X, "m2", A, ZT)
    into(X, "m6", B, ZB)
    # ZT and ZB: the X device's current out of the node, and the diode's
    into(ZT, "m2", A, ZT)
    matrix[ZT, ZT] += g("mzt1", "gm") + g("mzt1", "gds")
    into(ZB, "m6", B, ZB)
    matrix[ZB, ZB] += g("mzb1", "gm") + g("mzb1", "gds")

    try:
        return float(numpy.linalg.solve(matrix, drive)[X])
    except numpy.linalg.LinAlgError:
        raise StudyError(f"{conveyor}: the small-signal nodes have no solution") from None


def hand_cmrr(k1, k2):
    """CMRR in dB and the sign of Acm/Adm from Eqs. (16) and (17): (K1 + K2) / (2 (K1 - K2))."""
    if k1 == k2:
        raise StudyError("K1 equals K2: the hand form gives no common-mode gain")
    ratio = (k1 + k2) / (2 * (k1 - k2))
    return 20 * math.log10(abs(ratio)), math.copysign(1.0, ratio)


def hand_check(figures, simulated_db, limit=HAND_LIMIT_DB):
    """The hand form at one sample against that sample's simulated CMRR, magnitude and sense."""
    k1, k2 = k_factor(figures, "c1"), k_factor(figures, "c2")
    db, sign = hand_cmrr(k1, k2)
    if figures["acm_re"] == 0 or figures["adm_re"] == 0:
        raise StudyError("the probe run's common-mode or differential output has no real part")
    sense = math.copysign(1.0, figures["acm_re"] * figures["adm_re"])
    gap   = db - simulated_db
    return {"k1": k1, "k2": k2, "hand_db": db, "simulated_db": simulated_db, "gap_db": gap,
            "hand_sign": sign, "simulated_sign": sense, "probe_db": figures["cmrr_1k_db"],
            "passed": abs(gap) <= limit and sign == sense}


# --------------------------------------------------------------------- run --

def probe_run(out, corner, sample):
    """The probe deck's figures at one sample.

    signoff sim runs samples 1 to N of --samples N (at least 2) and no
    single one, so the run goes up to the sample and reads that one.
    """
    folder = signoff_sim.simulate(PROBE, pathlib.Path(out) / f"probe_{corner}", corner=corner,
                                  samples=max(2, sample))
    return common.run_figures(folder, PROBE, f"{corner}_sample_{sample}", probe_names())


def hand_at(out, corner, sample, simulated_db):
    figures = probe_run(out, corner, sample)
    if abs(figures["cmrr_1k_db"] - simulated_db) > SAME_DB:
        raise StudyError(f"the probe deck's {corner} sample {sample} reads {figures['cmrr_1k_db']:.3f} dB and the "
                         f"cmrr bench's {simulated_db:.3f} dB: not the same sample")
    return hand_check(figures, simulated_db)


# ------------------------------------------------------------------ report --

def under(values, floor):
    """How many samples lie under the row's floor."""
    return sum(1 for value in values.values() if value < floor)


def _sense(sign):
    return "+" if sign > 0 else "-"


def report(values, checks, floor, run, samples):
    lines = ["# CMRR hand form at the worst mismatch samples", "",
             f"Made by python -m potwell.analysis.cmrr_study (make cmrr-corners) from the signoff sim run of the "
             f"{BENCH} bench on the schematic in {run} (make extraction), the {ROW} row's {samples} samples at each "
             f"corner in its spec/values.csv. The probe deck takes the schematic's seeds, whose mismatch falls on "
             f"other devices than the same seed's in the extracted netlist, so the hand form is held at the "
             f"schematic's worst samples. The {ROW} row holds every sample to {floor:g} dB on the extracted "
             f"netlist, and make signoff judges it.", "",
             f"| corner | worst sample | worst CMRR (dB) | greatest (dB) | samples under {floor:g} dB |",
             "|---|---|---|---|---|"]
    for corner, found in values.items():
        sample = common.worst_sample(found)
        lines.append(f"| {corner} | {sample} | {found[sample]:.1f} | {max(found.values()):.1f} | "
                     f"{under(found, floor)} |")
    for (corner, sample), check in checks.items():
        lines += ["", f"## Hand form at {corner} sample {sample}", "",
                  f"signoff sim {common.CONFIG} {PROBE} --schematic --corner {corner} --samples {max(2, sample)} "
                  f"runs the probe deck in samples 1 to {max(2, sample)} with the seeds of make signoff, and sample "
                  f"{sample} is read. K of each conveyor is solved from the gm, gds and gmb that it prints (X open, "
                  "Y driven, bias rails still), and the CMRR is (K1 + K2) / (2 |K1 - K2|), the reference paper's "
                  "Eqs. (16) and (17) with equal Rx and alpha.", "",
                  f"- K1 = {check['k1']:.6f}, K2 = {check['k2']:.6f}",
                  f"- hand form: {check['hand_db']:.1f} dB, sense {_sense(check['hand_sign'])}",
                  f"- cmrr bench: {check['simulated_db']:.1f} dB; probe deck, same seed: {check['probe_db']:.1f} dB, "
                  f"sense {_sense(check['simulated_sign'])}",
                  f"- gap {check['gap_db']:+.1f} dB against a limit of {HAND_LIMIT_DB:g} dB and the same sense: "
                  f"{'within' if check['passed'] else 'OUTSIDE'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the K1 - K2 hand form at the worst cmrr samples of make signoff")
    parser.add_argument("--run", default=str(RUN), help="folder of the schematic cmrr run of make extraction")
    parser.add_argument("--out", default="build/cmrr")
    args = parser.parse_args(argv)

    try:
        if "tt" not in CORNERS:
            raise StudyError("the specification has no corner tt")
        floor   = common.row_bound(ROW, "min")
        samples = int(common.row_bound(ROW, "samples"))
        values, worst = read_run(args.run, list(CORNERS), samples)

        # the worst sample of tt, and the worst of every corner where it lies elsewhere
        targets = dict.fromkeys([("tt", common.worst_sample(values["tt"])), worst])
        checks  = {(corner, sample): hand_at(args.out, corner, sample, values[corner][sample])
                   for corner, sample in targets}
    except StudyError as problem:
        print(f"cmrr_study: {problem}", file=sys.stderr)
        return 1

    failed = [f"the hand form departs from the simulation at {corner} sample {sample}"
              for (corner, sample), check in checks.items() if not check["passed"]]
    return common.write_report(pathlib.Path(args.out) / "report.md", report(values, checks, floor, args.run, samples),
                               "cmrr_study", failed)


if __name__ == "__main__":
    sys.exit(main())
