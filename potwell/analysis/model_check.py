# ---------------------------------------------------------------------------
# model_check.py   the Verilog-A model against the extracted amplifier
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import time

import numpy
from scipy import optimize

from potwell.analysis import cmrr_study, common, devices, equations, ngspice, signoff_sim
from potwell.analysis.common import CONFIG, CORNERS, ROOT, VREF, StudyError

CORNER = "tt"
OSDI   = pathlib.Path("build") / "models" / "ccia.osdi"
OUT    = pathlib.Path("build") / "model"
PINS   = "VDD VSS INP INN OUTP OUTN REF VC PD CODE0 CODE1 CODE2 CODE3"

# The CMRR is compared at the first mismatch seed. signoff sim runs seeds 1
# to N of --samples N, and no fewer than two.
SEED    = 1
SAMPLES = 2

# tolerances
GAIN_DB   = 0.3
BANDWIDTH = 0.10
SUPPLY    = 0.05
CMRR_DB   = 3.0

CODES = range(16)
LOAD  = 1e-12     # each output's load in the benches

# figures read from each bench, and the run of signoff sim they come from
FIGURES = {
    "ac_codes": [f"gain_db_code{code}" for code in CODES] + [f"bw_khz_code{code}" for code in CODES],
    "ac":       ["gain_mid_db", "bw_mid_khz"],
    "supply":   ["idd_0_ua", "idd_mid_ua", "idd_15_ua", "idd_max_ua"],
    "cmrr":     ["acm_lin", "adm_lin", "cmrr_1k_db"],
}
RUNS = {"ac_codes": CORNER, "ac": CORNER, "supply": CORNER, "cmrr": f"{CORNER}_sample_{SEED}"}

# figures judged: bench, figure, kind of gap, limit
JUDGED = ([("ac_codes", f"gain_db_code{code}", "dB", GAIN_DB) for code in CODES]
          + [("ac", "gain_mid_db", "dB", GAIN_DB), ("ac", "bw_mid_khz", "relative", BANDWIDTH)]
          + [("supply", name, "relative", SUPPLY) for name in FIGURES["supply"]]
          + [("cmrr", "cmrr_1k_db", "dB", CMRR_DB)])

# further runs of the fit: extracted block benches and the schematic probe deck
FIT_FIGURES = {
    "reference": ["iref_ua", "iss_8_ua"],
    "resistor":  ["ra_kohm"],
    "shutdown":  ["idd_pd_ua"],
}
PROBE = "cmrr_probe"

# the shutdown rows are held at 27 C, which names their run
FIT_RUNS = {"shutdown": f"{CORNER}_temp_27"}

DEFAULT = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


# ------------------------------------------------------------------- forms --

def x_conductance(iss, vslope, ispec):
    """gx of both conveyors in A/V, the model's all-region form (ISS/vslope) 2/(1 + sqrt(1 + 4 ISS/ispec))."""
    return iss / vslope * 2 / (1 + numpy.sqrt(1 + 4 * iss / ispec))


def seed_parameters(figures):
    """K1 and K2 of the seed, relative to their mean, from its own common-mode and differential gains.

    The model's CMRR is (K1 + K2) / (2 |K1 - K2|), so K1 - K2 over the mean
    is acm/adm of the seed's extracted run.
    """
    acm, adm = figures["acm_lin"], figures["adm_lin"]
    if not adm > 0 or acm < 0:
        raise StudyError(f"the seed's run reads acm = {acm:g} and adm = {adm:g}, so it gives no K1 - K2")
    difference = acm / adm
    return {"k1": 1 + difference / 2, "k2": 1 - difference / 2}


# --------------------------------------------------------------- extracted --

def netlist_check(folder):
    """Fails unless every row of a signoff sim run's values.csv was judged on the extracted netlist."""
    table = pathlib.Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"no {table}")
    records = list(csv.DictReader(table.read_text().splitlines()))
    kinds   = {record.get("netlist") for record in records}
    if kinds != {"layout"}:
        found = ", ".join(sorted(str(kind) for kind in kinds)) or "no"
        raise StudyError(f"{table} holds runs on the {found} netlist, not on the extracted one alone")


def read_extracted(folder, benches=FIGURES, runs=RUNS, shared=False):
    """{bench: {figure: value}} of the extracted runs: one signoff sim folder a bench under folder, or,
    where shared, the one folder of a whole sign-off run that holds every bench's runs."""
    figures = {}
    for bench, names in benches.items():
        run = pathlib.Path(folder) if shared else pathlib.Path(folder) / bench
        netlist_check(run)
        figures[bench] = common.run_figures(run, bench, runs.get(bench, CORNER), names)
    return figures


def run_extracted(folder, benches=FIGURES, runs=RUNS):
    """signoff sim of each bench at tt on the extracted netlist.

    The runs go one after another, because while signoff sim runs, other
    processes see an older state of the work tree's build folder.
    """
    for bench in benches:
        samples = SAMPLES if bench == "cmrr" else 0
        signoff_sim.simulate(bench, pathlib.Path(folder) / bench, corner=CORNER, samples=samples, schematic=False)
    return read_extracted(folder, benches, runs)


# ------------------------------------------------------------------- model --

def model_deck(bench, text, parameters, corner=None):
    """A bench deck on the model: the wrapper subcircuit ccia holds one instance of the Verilog-A module."""
    corner = CORNERS[CORNER] if corner is None else corner
    lines  = text.splitlines()
    if len(lines) < 2:
        raise StudyError(f"the {bench} deck holds no lines after its title")
    values = "".join(f" {key}={value:.9g}" for key, value in sorted(parameters.items()))
    head   = [f"{bench} bench on the Verilog-A model ccia at {CORNER}",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}",
              f".model ccia_model ccia{values}",
              f".subckt ccia {PINS}",
              f"N1 {PINS} ccia_model",
              ".ends ccia"]
    return "\n".join(head + lines[1:]) + "\n"


def run_model(osdi, folder, benches=FIGURES, seed=None):
    """{bench: {figure: value}} of the bench decks on the model, and the seconds of each run."""
    osdi = pathlib.Path(osdi).resolve()
    if not osdi.is_file():
        raise StudyError(f"no compiled model {osdi}: run make model")
    figures, seconds = {}, {}
    for bench, names in benches.items():
        deck = ROOT / "benches" / f"{bench}.sp"
        if not deck.is_file():
            raise StudyError(f"no bench deck {deck}")
        parameters = seed if bench == "cmrr" and seed else {}
        text  = model_deck(bench, deck.read_text(), parameters)
        start = time.perf_counter()
        try:
            output = ngspice.run(text, pathlib.Path(folder) / bench, "run.sp", None, f"{bench} on the model",
                                 StudyError, fresh=True, init=f"osdi {osdi}\n")
        except StudyError as problem:
            raise StudyError(f"the model's {bench} run failed: {problem}") from None
        seconds[bench] = time.perf_counter() - start
        try:
            figures[bench] = common.read_figures(output, names)
        except StudyError as problem:
            raise StudyError(f"the model's {bench} run: {problem}") from None
    return figures, seconds


# ------------------------------------------------------------------- judge --

def figure(table, side, bench, name):
    try:
        return table[bench][name]
    except (KeyError, TypeError):
        raise StudyError(f"the {side} figures hold no {bench}.{name}") from None


def judge(model, extracted, judged=JUDGED):
    """Each judged figure of the model against the extracted one; a missing figure fails."""
    checks = []
    for bench, name, kind, limit in judged:
        value     = figure(model, "model", bench, name)
        reference = figure(extracted, "extracted", bench, name)
        if kind == "dB":
            gap    = value - reference
            passed = abs(gap) <= limit
        else:
            check  = common.relative_check(f"{bench}.{name}", value, reference, limit)
            gap, passed = check["error"], check["passed"]
        checks.append({"bench": bench, "name": name, "model": value, "extracted": reference, "gap": gap,
                       "kind": kind, "limit": limit, "passed": passed})
    return checks


# --------------------------------------------------------------------- fit --

def fit(figures, table=None):
    """The model's parameters from the extracted figures at tt and the probe deck's K."""
    corner = CORNERS[CORNER]
    ra     = figures["resistor"]["ra_kohm"] * 1e3
    ilsb   = figures["reference"]["iss_8_ua"] * 1e-6 / 9
    if not ra > 0 or not ilsb > 0:
        raise StudyError(f"RA = {ra:g} ohm and ILSB = {ilsb:g} A must both be positive")

    # gain per code: RA gx(ISS), fitted in dB
    iss   = (1 + numpy.arange(len(CODES))) * ilsb
    gains = numpy.array([figures["ac_codes"][f"gain_db_code{code}"] for code in CODES])

    def gap(point):
        return 20 * numpy.log10(ra * x_conductance(iss, point[0] * 1e-3, point[1] * 1e-6)) - gains

    result = optimize.least_squares(gap, [25.0, 1.0], bounds=([0.1, 0.01], [1000.0, 1000.0]))
    if not result.success:
        raise StudyError(f"the gain law does not fit the gain per code: {result.message}")

    # triode pair: the hand analysis's threshold, RA at VC = VDD
    table = devices.load() if table is None else table
    _, vth, _ = equations.triode_fit(table, CORNER, VREF)
    beta = 1 / (ra * (corner["vdd"] - VREF - vth))

    # output capacitance beyond the load at the mid code's bandwidth
    cout = 1 / (2 * math.pi * ra * figures["ac"]["bw_mid_khz"] * 1e3) - LOAD
    if cout < 0:
        raise StudyError(f"the mid code's bandwidth needs less than the {LOAD:g} F load against RA")

    # supply: the reference's two branches from REF, the rest from VDD as a line in ISS
    iref  = 2 * figures["reference"]["iref_ua"] * 1e-6
    codes = {0: "idd_0_ua", 8: "idd_mid_ua", 15: "idd_15_ua"}
    slope, base = numpy.polyfit([(1 + code) * ilsb for code in codes],
                                [figures["supply"][name] * 1e-6 - iref for name in codes.values()], 1)

    k = figures[PROBE]["k"]
    return {"ilsb": ilsb, "vslope": result.x[0] * 1e-3, "ispec": result.x[1] * 1e-6, "beta_ra": beta,
            "vth_ra": vth, "cout": cout, "k1": k, "k2": k, "idd_base": float(base), "idd_per_iss": float(slope),
            "iref_drawn": iref, "ileak": figures["shutdown"]["idd_pd_ua"] * 1e-6}


def model_defaults(path):
    """The parameter defaults that a Verilog-A file declares."""
    return {name: float(value) for name, value in DEFAULT.findall(pathlib.Path(path).read_text())}


def gather_fit(folder, extracted):
    """The fit's further runs: extracted block benches, and the probe deck's K on the schematic without mismatch."""
    figures = dict(extracted)
    figures.update(run_extracted(folder, FIT_FIGURES, FIT_RUNS))
    run = signoff_sim.simulate(PROBE, pathlib.Path(folder) / PROBE, corner=CORNER, samples=0)
    probe = common.run_figures(run, PROBE, CORNER, cmrr_study.probe_names())
    k1, k2 = cmrr_study.k_factor(probe, "c1"), cmrr_study.k_factor(probe, "c2")
    if not math.isclose(k1, k2, rel_tol=1e-9):
        raise StudyError(f"the probe deck without mismatch reads K1 = {k1:.9f} and K2 = {k2:.9f}")
    figures[PROBE] = {"k": k1}
    return figures


def write_figures(path, figures):
    """bench,figure,value rows of a figures table."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["bench,figure,value"] + [f"{bench},{name},{value:.9g}" for bench, table in figures.items()
                                     for name, value in table.items()]
    path.write_text("\n".join(rows) + "\n")


def read_table(text, column):
    """{bench: {figure: value}} of one value column (model, extracted or value) of a figures table."""
    lines = text.splitlines()
    if not lines or lines[0].split(",")[:2] != ["bench", "figure"] or column not in lines[0].split(","):
        raise StudyError(f"the figures table has no header bench,figure,...,{column}")
    found = {}
    for record in csv.DictReader(lines):
        bench, name = record.get("bench"), record.get("figure")
        if not bench or not name:
            raise StudyError(f"the figures table has a row without bench or figure: {record}")
        if name in found.setdefault(bench, {}):
            raise StudyError(f"the figures table gives {bench}.{name} twice")
        found[bench][name] = ngspice.number(f"{bench}.{name}", record.get(column) or "", StudyError)
    return found


# ------------------------------------------------------------------ report --

def _gap(check):
    if check["kind"] == "dB":
        return f"{check['gap']:+.3f} dB", f"{check['limit']:g} dB"
    return f"{100 * check['gap']:+.2f} %", f"{100 * check['limit']:g} %"


def report(checks, model, extracted, seed, seconds, osdi, source):
    by_name = {(check["bench"], check["name"]): check for check in checks}
    lines = ["# Verilog-A model against the extracted amplifier", "",
             f"Made by python -m potwell.analysis.model_check (make model-check) at {CORNER}. The extracted figures "
             f"are read from the run logs of {source}. The model runs the same bench decks with ngspice on {osdi}, "
             "through a wrapper subcircuit ccia that holds one instance of the module.", "",
             "## 1. Gain and bandwidth per code", "",
             f"The gain at each code must lie within {GAIN_DB:g} dB of the extracted gain (ac_codes bench). The "
             "bandwidth per code is shown beside it and is judged at the mid code alone, by the ac bench.", "",
             "| code | model (dB) | extracted (dB) | gap | bandwidth, model (kHz) | extracted (kHz) | |",
             "|---|---|---|---|---|---|---|"]
    for code in CODES:
        check = by_name[("ac_codes", f"gain_db_code{code}")]
        name  = f"bw_khz_code{code}"
        lines.append(f"| {code} | {check['model']:.3f} | {check['extracted']:.3f} | {_gap(check)[0]} | "
                     f"{model['ac_codes'][name]:.1f} | {extracted['ac_codes'][name]:.1f} | "
                     f"{'within' if check['passed'] else 'OUTSIDE'} |")

    lines += ["", "## 2. Mid code, supply current and CMRR", "",
              f"The table holds the remaining judged figures. The CMRR is taken at mismatch seed {SEED}, with the "
              "model's K1 and K2 set for that seed.", "",
              "| bench | figure | model | extracted | gap | limit | |", "|---|---|---|---|---|---|---|"]
    for check in checks:
        if check["bench"] == "ac_codes":
            continue
        gap, limit = _gap(check)
        lines.append(f"| {check['bench']} | {check['name']} | {check['model']:.6g} | {check['extracted']:.6g} | "
                     f"{gap} | {limit} | {'within' if check['passed'] else 'OUTSIDE'} |")

    lines += ["", f"## 3. Seed {SEED}", "",
              f"K1 and K2 are given relative to their mean (K1 = {seed['k1']:.7f}, K2 = {seed['k2']:.7f}). "
              f"K1 - K2 is the extracted run's own acm/adm at seed {SEED} "
              f"({extracted['cmrr']['acm_lin']:.4g} against {extracted['cmrr']['adm_lin']:.4g}). The schematic's "
              "probe deck cannot give it, because the extracted netlist draws its mismatch on other devices at "
              "the same seed. The CMRR figure therefore checks the model's common-mode path and its reading by "
              "the cmrr deck, and predicts nothing of another seed.", "",
              "## 4. Model runs", "", "The table gives the seconds of each model run of this check.", "",
              "| bench | seconds |", "|---|---|"]
    lines += [f"| {bench} | {value:.2f} |" for bench, value in seconds.items()]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------- run --

def main(argv=None):
    parser = argparse.ArgumentParser(description="the Verilog-A model against the extracted amplifier at tt")
    parser.add_argument("--osdi", default=str(OSDI), help="the compiled model")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--extracted", help="the extracted runs of an earlier check, one folder a bench, "
                                            "in place of new signoff sim runs")
    parser.add_argument("--run", help="the folder of a whole sign-off run (build/signoff/ccia), whose runs "
                                      "of the benches at tt are the extracted figures")
    parser.add_argument("--fit", action="store_true", help="print the parameters fitted to the extracted runs")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    try:
        if CORNER not in CORNERS:
            raise StudyError(f"the specification has no corner {CORNER}")
        if args.run:
            folder = pathlib.Path(args.run)
            if not (folder / "spec").is_dir():
                raise StudyError(f"no sign-off run in {folder}: run make signoff first")
            extracted = read_extracted(folder, shared=True)
            source = (f"the runs at {CORNER} of the whole sign-off run in {folder} on the extracted netlist "
                      f"(cmrr at its seed {SEED})")
        else:
            if args.extracted:
                folder, extracted = pathlib.Path(args.extracted), read_extracted(args.extracted)
            else:
                folder = out / "extracted"
                extracted = run_extracted(folder)
            source = (f"signoff sim {CONFIG} BENCH --corner {CORNER} on the extracted netlist (--samples 0, and "
                      f"--samples {SAMPLES} for cmrr, whose seed {SEED} is read), in {folder}")

        if args.fit:
            figures    = gather_fit(out / "fit", extracted)
            parameters = fit(figures)
            write_figures(out / "fit.csv", figures)
            for name, value in parameters.items():
                print(f"{name} = {value:.5g}")
            return 0

        seed = seed_parameters(extracted["cmrr"])
        model, seconds = run_model(args.osdi, out / "runs", seed=seed)
        checks = judge(model, extracted)
    except (StudyError, ValueError) as problem:
        print(f"model_check: {problem}", file=sys.stderr)
        return 1

    rows = ["bench,figure,model,extracted"] + [f"{bench},{name},{model[bench][name]:.9g},{extracted[bench][name]:.9g}"
                                               for bench, names in FIGURES.items() for name in names]
    (out / "figures.csv").parent.mkdir(parents=True, exist_ok=True)
    (out / "figures.csv").write_text("\n".join(rows) + "\n")

    failed = [f"{check['bench']}.{check['name']}: model {check['model']:.6g} against extracted "
              f"{check['extracted']:.6g}, outside {_gap(check)[1]}" for check in checks if not check["passed"]]
    return common.write_report(out / "report.md", report(checks, model, extracted, seed, seconds, args.osdi, source),
                               "model_check", failed, echo=False, passed="model_check: every figure within its limit")


if __name__ == "__main__":
    sys.exit(main())
