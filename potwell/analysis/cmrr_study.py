# ---------------------------------------------------------------------------
# cmrr_study.py   the cmrr bench's 40 samples at every corner, and the K1 - K2
#                 hand form of the reference paper at the worst sample
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy

from potwell.analysis import loop_bench, signoff_sim

ROOT    = loop_bench.ROOT
CONFIG  = signoff_sim.CONFIG
ROW     = "cmrr"
BENCH   = "cmrr"
PROBE   = "cmrr_probe"
SAMPLES = 40
FLOOR   = 50.0      # dB, the specification's cmrr row, held in every sample

# The hand form and the simulation of one sample agree within 6 dB, a factor
# of 2 in the common-mode gain.
HAND_LIMIT_DB = 6.0

DEVICES    = ("msrc", "msnk", "m1", "m2", "m5", "m6", "mzt1", "mzb1")
PARAMETERS = ("gm", "gds", "gmb")
CONVEYORS  = ("c1", "c2")
FIGURE     = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE     = re.compile(r"^(\w+) sample (\d+)$")


class StudyError(RuntimeError):
    """A run failed, or its figures cannot be read."""


# ----------------------------------------------------------------- reading --

def read_values(text, corner, samples=SAMPLES, row=ROW):
    """{sample: dB} of one row at one corner from signoff sim's values.csv."""
    lines = text.splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise StudyError("values.csv has no header row,where,value")
    found = {}
    for record in csv.DictReader(lines):
        if record.get("row") != row:
            continue
        match = SAMPLE.match(record.get("where") or "")
        if not match or match.group(1) != corner:
            raise StudyError(f"values.csv: row {row} at {record.get('where')!r}, not a sample of {corner}")
        sample = int(match.group(2))
        if sample in found:
            raise StudyError(f"values.csv: {corner} sample {sample} is given twice")
        try:
            value = float(record.get("value"))
        except (TypeError, ValueError):
            raise StudyError(f"values.csv: {corner} sample {sample} has no number: {record.get('value')!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"values.csv: {corner} sample {sample} is not finite")
        found[sample] = value
    expected = set(range(1, samples + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra   = sorted(set(found) - expected)
        raise StudyError(f"values.csv: {corner} holds samples {sorted(found)[:3]}..., not 1 to {samples}"
                         + (f"; missing {missing[:5]}" if missing else "") + (f"; extra {extra[:5]}" if extra else ""))
    return found


def worst(values):
    """The sample of the least value, and that value; ties go to the lower sample."""
    if not values:
        raise StudyError("no sample to judge")
    sample = min(values, key=lambda key: (values[key], key))
    return sample, values[sample]


def read_figures(text, names):
    """The named figures printed as 'name = number' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise StudyError(f"figure {name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"figure {name} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"figure {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"figures missing: {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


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

def simulate(bench, out, corner=None, samples=None, at=None, config=None, schematic=True):
    """One signoff sim run, on the schematics unless schematic is false; the folder of its runs.

    Exit 1 is a missed row (the stretch row misses) or a failed run; a failed
    run leaves its sample out of values.csv and its figures out of its log,
    which the readers refuse.
    """
    return signoff_sim.run(bench, out, StudyError, config, schematic, corner, samples, at)[3]


def corner_values(out, corner):
    folder = simulate(BENCH, pathlib.Path(out) / corner, corner=corner)
    path   = folder / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"{corner}: signoff sim left no {path}")
    return read_values(path.read_text(), corner)


def probe_figures(out, corner, samples=SAMPLES):
    """{sample: figures} of the probe deck in every sample at one corner."""
    folder = simulate(PROBE, pathlib.Path(out) / "probe", corner=corner, samples=samples)
    found  = {}
    for sample in range(1, samples + 1):
        log = folder / "spec" / PROBE / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise StudyError(f"the probe run left no {log}")
        try:
            found[sample] = read_figures(log.read_text(), probe_names())
        except StudyError as problem:
            raise StudyError(f"{corner} sample {sample}: {problem}") from None
    return found


# ------------------------------------------------------------------ report --

def misses(results, floor=FLOOR):
    """Every corner whose worst sample lies under the row's floor."""
    return [f"{corner}: sample {sample} at {value:.1f} dB, under {floor:g} dB"
            for corner, (sample, value, _) in results.items() if value < floor]


def sample_table(figures, values):
    """Hand form and cmrr bench in every sample, the worst simulated first."""
    lines = ["| sample | cmrr bench (dB) | hand form (dB) | gap (dB) |", "|---|---|---|---|"]
    for sample in sorted(values, key=lambda key: (values[key], key)):
        k1, k2 = k_factor(figures[sample], "c1"), k_factor(figures[sample], "c2")
        try:
            db, _ = hand_cmrr(k1, k2)
        except StudyError:
            lines.append(f"| {sample} | {values[sample]:.1f} | K1 = K2 | |")
            continue
        lines.append(f"| {sample} | {values[sample]:.1f} | {db:.1f} | {db - values[sample]:+.1f} |")
    return lines


def report(results, check, table=(), floor=FLOOR):
    lines = ["# CMRR at every corner, 40 mismatch samples each", "",
             f"Made by python -m potwell.analysis.cmrr_study (make cmrr-corners): signoff sim {CONFIG} {BENCH} "
             f"--schematic --corner C for each corner, the 40 fixed seeds of the specification's samples. "
             f"The cmrr row holds every sample to {floor:g} dB.", "",
             "| corner | worst sample | worst CMRR (dB) | greatest (dB) | samples under 50 dB |",
             "|---|---|---|---|---|"]
    for corner, (sample, value, values) in results.items():
        under = sum(1 for v in values.values() if v < floor)
        lines.append(f"| {corner} | {sample} | {value:.1f} | {max(values.values()):.1f} | {under} |")
    lines += ["", "## Hand form at the worst sample of tt", "",
              "K of each conveyor is solved from the gm, gds and gmb that the probe deck prints for that "
              "sample (X open, Y driven, bias rails still), and the CMRR is (K1 + K2) / (2 |K1 - K2|), "
              "the reference paper's Eqs. (16) and (17) with equal Rx and alpha.", "",
              f"- K1 = {check['k1']:.6f}, K2 = {check['k2']:.6f}",
              f"- hand form: {check['hand_db']:.1f} dB, sense {'+' if check['hand_sign'] > 0 else '-'}",
              f"- cmrr bench: {check['simulated_db']:.1f} dB; probe deck, same seed: {check['probe_db']:.1f} dB, "
              f"sense {'+' if check['simulated_sign'] > 0 else '-'}",
              f"- gap {check['gap_db']:+.1f} dB against a limit of {HAND_LIMIT_DB:g} dB and the same sense: "
              f"{'within' if check['passed'] else 'OUTSIDE'}"]
    if table:
        lines += ["", "## Hand form in every sample of tt", "",
                  "The same form in each of the 40 samples, printed for comparison; only the worst sample is "
                  "held to the limit.", ""] + list(table)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the cmrr bench's 40 samples at every corner")
    parser.add_argument("--out", default="build/cmrr")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    try:
        corners = list(loop_bench.CORNERS)
        if "tt" not in corners:
            raise StudyError("the specification has no corner tt")
        results = {}
        for corner in corners:
            values = corner_values(out, corner)
            sample, value = worst(values)
            results[corner] = (sample, value, values)
        sample  = results["tt"][0]
        probes  = probe_figures(out, "tt")
        figures = probes[sample]
        if abs(figures["cmrr_1k_db"] - results["tt"][1]) > 0.01:
            raise StudyError(f"the probe deck's tt sample {sample} reads {figures['cmrr_1k_db']:.3f} dB and the "
                             f"cmrr bench's {results['tt'][1]:.3f} dB: not the same sample")
        check = hand_check(figures, results["tt"][1])
        table = sample_table(probes, results["tt"][2])
    except StudyError as problem:
        print(f"cmrr_study: {problem}", file=sys.stderr)
        return 1

    text = report(results, check, table)
    path = out / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"wrote {path}")

    failed = misses(results) + ([] if check["passed"] else ["the hand form departs from the simulation"])
    for failure in failed:
        print(f"cmrr_study: {failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
