# ---------------------------------------------------------------------------
# codes_check.py   register-written gain per code against the AC deck
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

from potwell.analysis import common, signoff_sim
from potwell.analysis.common import ROOT, StudyError, run_figures

CORNER   = "tt"
CODES    = tuple(range(16))
GAINS    = tuple(f"gain_db_code{code}" for code in CODES)
SUMMARY  = ("step_min_db", "span_db")
LIMIT_DB = 0.2

# the register's shared object, as the codes bench loads it
REGISTER = pathlib.Path("build") / "rtl" / "gain_reg.so"


# ------------------------------------------------------------------ checks --

def register_built(root=ROOT):
    """Fails, naming the make target, when the codes bench has no register to load."""
    if not (pathlib.Path(root) / REGISTER).is_file():
        raise StudyError(f"no shared object {REGISTER}; make rtl builds it")


def agreement(transient, ac, limit=LIMIT_DB):
    """The gap of each code's gain, codes bench less ac_codes, and the code of the largest.

    Ties go to the lower code.
    """
    missing = [name for name in GAINS if name not in transient or name not in ac]
    if missing:
        raise StudyError(f"no {missing[0]} from both benches")
    gaps  = {code: transient[name] - ac[name] for code, name in zip(CODES, GAINS)}
    worst = max(CODES, key=lambda code: (abs(gaps[code]), -code))
    return {"gaps": gaps, "worst": worst, "limit": limit, "passed": all(abs(gap) <= limit for gap in gaps.values())}


# --------------------------------------------------------------------- run --

def run(out):
    out = pathlib.Path(out)
    register_built()
    codes = signoff_sim.simulate("codes", out / "codes", corner=CORNER, samples=0)
    ac    = signoff_sim.simulate("ac_codes", out / "ac_codes", corner=CORNER, samples=0)
    transient = run_figures(codes, "codes", CORNER, GAINS + SUMMARY)
    per_code  = run_figures(ac, "ac_codes", CORNER, GAINS)
    return {"codes": transient, "ac": per_code, "check": agreement(transient, per_code)}


# ------------------------------------------------------------------ report --

def report(result):
    check, codes, ac = result["check"], result["codes"], result["ac"]
    worst = check["worst"]
    lines = ["# Gain per code: the register's codes bench against the AC deck", "",
             "Made by python -m potwell.analysis.codes_check (make codes-check): signoff sim of the codes bench "
             "(a differential DC step at each code written through the register) and of the ac_codes bench "
             f"(the gain at 1 kHz of each code set by sources), on the schematics at {CORNER}.", "",
             "| code | codes bench (dB) | ac_codes at 1 kHz (dB) | gap (dB) |", "|---|---|---|---|"]
    for code, name in zip(CODES, GAINS):
        lines.append(f"| {code} | {codes[name]:.4f} | {ac[name]:.4f} | {check['gaps'][code]:+.4f} |")
    lines += ["", f"The largest gap is {check['gaps'][worst]:+.4f} dB at code {worst} (limit ±{check['limit']:g} dB): "
              f"{'passes' if check['passed'] else 'fails'}. The codes bench reads a least step of "
              f"{codes['step_min_db']:.4f} dB and a span of {codes['span_db']:.3f} dB."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain per code through the register against the AC deck")
    parser.add_argument("--out", default="build/codes")
    args = parser.parse_args(argv)
    try:
        result = run(args.out)
    except StudyError as problem:
        print(f"codes_check: {problem}", file=sys.stderr)
        return 1
    check  = result["check"]
    failed = [] if check["passed"] else [f"code {check['worst']} differs by {check['gaps'][check['worst']]:+.4f} dB, "
                                         f"more than {check['limit']:g} dB"]
    return common.write_report(pathlib.Path(args.out) / "report.md", report(result), "codes_check", failed)


if __name__ == "__main__":
    sys.exit(main())
