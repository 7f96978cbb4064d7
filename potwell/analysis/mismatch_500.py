# ---------------------------------------------------------------------------
# mismatch_500.py   500 mismatch samples of the cmrr, ac and codes benches
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import resource
import shutil
import sys

import numpy

from potwell.analysis import cmrr_study, common, rows_table, signoff_sim
from potwell.analysis.common import LIMITS, ROOT, StudyError

BENCHES = ("cmrr", "ac", "codes")
CORNER  = "tt"
SAMPLES = 500
JOBS    = 2
OUT     = pathlib.Path("build") / "mismatch_500"

# The run took 31,384 one-core seconds (1,506 runs, six at a time on six
# cores with all eight cores of the machine busy), about 4.4 h on two cores;
# the guard stops a hung run, since signoff bounds each ngspice run but not
# the whole. It is not a measurement limit.
TIMEOUT = 10 * 3600

RUN_NAME = re.compile(rf"^{CORNER}(?:_sample_(\d+))?$")


# -------------------------------------------------------------------- rows --

def study_rows(paths=None):
    """The rows with samples whose figure one of the benches prints, in file order."""
    paths = [LIMITS, ROOT / common.CONFIG] if paths is None else paths
    rows = [row for row in rows_table.read_rows(paths)
            if row.get("samples") and str(row.get("figure", "")).split(".")[0] in BENCHES]
    for bench in BENCHES:
        if not any(row["figure"].split(".")[0] == bench for row in rows):
            raise StudyError(f"no row with samples holds a figure of the {bench} bench")
    for row in rows:
        if row.get("min") is None and row.get("max") is None:
            raise StudyError(f"the row {row.get('name')} has neither min nor max")
    return rows


# ----------------------------------------------------------------- reading --

def check_folders(folder, samples):
    """Every bench's run folders hold samples 1 to N, each with its log; nothing else."""
    spec = pathlib.Path(folder) / "spec"
    for bench in BENCHES:
        runs = spec / bench
        if not runs.is_dir():
            raise StudyError(f"no {runs}: the run holds no {bench} bench")
        found = set()
        for run in sorted(runs.iterdir()):
            match = RUN_NAME.match(run.name)
            if not run.is_dir() or not match:
                raise StudyError(f"{run} is not a {CORNER} run of this study")
            for name in ("run.log.cmd", "run.log"):
                if not (run / name).is_file():
                    raise StudyError(f"{bench} {run.name}: no {name}")
            if match.group(1):
                found.add(int(match.group(1)))
        missing = sorted(set(range(1, samples + 1)) - found)
        extra   = sorted(found - set(range(1, samples + 1)))
        if missing or extra:
            raise StudyError(f"{bench}: {len(found)} sample runs, not 1 to {samples}"
                             + (f"; missing {missing[:5]}" if missing else "")
                             + (f"; beyond {samples}: {extra[:5]}" if extra else ""))


def read_samples(text, rows, samples):
    """{row: {sample: figure}} of every row from values.csv, and the netlist they were run on.

    Every line is parsed first, so a garbled line fails wherever it stands.
    A failed run leaves its sample out of values.csv, which fails as a
    missing sample.
    """
    values   = rows_table.read_values(text)
    netlists = {entry[3] for row in rows for entry in values.get(row["name"], [])}
    if not netlists:
        raise StudyError(f"values.csv holds none of the rows {', '.join(row['name'] for row in rows)}")
    if len(netlists) > 1:
        raise StudyError(f"values.csv holds the rows on more than one netlist: {', '.join(sorted(netlists))}")
    netlist = netlists.pop()

    found = {}
    for row in rows:
        name  = row["name"]
        units = {entry[2] for entry in values.get(name, [])}
        if units and units != {row.get("unit", "")}:
            raise StudyError(f"values.csv gives row {name} in {', '.join(sorted(units))}, "
                             f"not {row.get('unit', '')!r}")
        try:
            found[name] = cmrr_study.read_values(text, [CORNER], samples, row=name, netlist=netlist)[CORNER]
        except StudyError as problem:
            raise StudyError(f"{problem} (a failed run leaves its sample out)") from None

    # rows of one figure must read alike at every sample
    first = {}
    for row in rows:
        other = first.setdefault(row["figure"], row["name"])
        for sample, value in found[row["name"]].items():
            if value != found[other][sample]:
                raise StudyError(f"rows {other} and {row['name']} of figure {row['figure']} differ at sample "
                                 f"{sample}: {found[other][sample]:g} and {value:g}")
    return found, netlist


def run_budget(folder):
    """Runs and one-core seconds of a run folder, from the times its files were written.

    Every tool run leaves NAME.log.cmd, written as it starts, and NAME.log,
    last written as it ends; the difference is its time. The sum is the
    one-core time when no two runs share a core.
    """
    folder = pathlib.Path(folder)
    spec   = folder / "spec"
    budget = {bench: [0, 0.0] for bench in BENCHES}
    budget["extraction and LVS"] = [0, 0.0]
    commands = sorted(folder.rglob("*.log.cmd"))
    if not commands:
        raise StudyError(f"{folder} holds no run's command file")
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise StudyError(f"{command} has no {log.name} beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise StudyError(f"{log} was last written before its command file")
        if command.is_relative_to(spec):
            bench = command.relative_to(spec).parts[0]
            if bench not in budget:
                raise StudyError(f"{command}: {bench} is not a bench of this study")
        else:
            bench = "extraction and LVS"
        budget[bench][0] += 1
        budget[bench][1] += seconds
    return {key: tuple(value) for key, value in budget.items()}


def read_run(folder, samples, rows):
    """The samples of every row, the netlist and the budget of a finished run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no run folder {folder}")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise StudyError(f"no {values}: the run has not finished")
    check_folders(folder, samples)
    found, netlist = read_samples(values.read_text(), rows, samples)
    return found, netlist, run_budget(folder)


# ----------------------------------------------------------------- figures --

def summary(row, values):
    """Worst sample and figure, mean, standard deviation (N - 1) and the samples under and over the row."""
    margins = {sample: rows_table.margin(row, value) for sample, value in values.items()}
    worst   = common.worst_sample(margins)
    figures = numpy.array([values[sample] for sample in sorted(values)])
    low, high = row.get("min"), row.get("max")
    return {"worst": worst, "value": values[worst], "mean": float(numpy.mean(figures)),
            "std": float(numpy.std(figures, ddof=1)),
            "under": None if low is None else sum(1 for value in values.values() if value < low),
            "over": None if high is None else sum(1 for value in values.values() if value > high),
            "misses": sorted(sample for sample, value in margins.items() if value < 0)}


# ------------------------------------------------------------------ report --

def _figure(value, unit):
    """A sample's figure to six digits, so that one just past a limit does not read as the limit."""
    text = f"{value:.6g}"
    return f"{text} {unit}" if unit else text


def _count(count, key):
    return f"no {key}" if count is None else str(count)


def _label(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def table_rst(rows, stats):
    """The figures as a reStructuredText list-table for the documents."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - worst sample", "     - mean", "     - standard deviation",
             "     - under the min", "     - over the max"]
    for row in rows:
        unit, found = row.get("unit", ""), stats[row["name"]]
        lines += [f"   * - {_label(row)}", f"     - {rows_table.limit_text(row, unit)}",
                  f"     - {_figure(found['value'], unit)} (sample {found['worst']})",
                  f"     - {rows_table.number(found['mean'], unit)}", f"     - {rows_table.number(found['std'], unit)}",
                  f"     - {_count(found['under'], 'min')}",
                  f"     - {_count(found['over'], 'max')}"]
    return "\n".join(lines) + "\n"


def report(rows, found, netlist, budget, samples, source, cpu=None):
    stats  = {row["name"]: summary(row, found[row["name"]]) for row in rows}
    shown  = "the amplifier extracted with R and C" if netlist == "layout" else f"the {netlist} netlist"
    lines  = [f"# {samples} mismatch samples at {CORNER}", "", source, "",
              f"The rows are those of the limits file and the sign-off configuration that hold samples and whose "
              f"figure the {', '.join(BENCHES[:-1])} and {BENCHES[-1]} benches print. Each row is held here over "
              f"the {samples} {CORNER} samples on {shown}, with its own limits. The rows themselves are judged on "
              f"their own sample count by make signoff. The worst sample is the one nearest the row's limit, and "
              f"the lower sample on a tie. The standard deviation divides by N - 1, as signoff sim does.", "",
              "## 1. Figures", "",
              "The table gives each row's worst sample, the mean and the standard deviation of its figure, and "
              "the samples under its min and over its max.", "",
              "| row | figure | limit | worst sample | worst | mean | standard deviation | under the min | "
              "over the max |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        unit, figure = row.get("unit", ""), stats[row["name"]]
        lines.append(f"| {_label(row)} | {row['figure']} | {rows_table.limit_text(row, unit)} | {figure['worst']} | "
                     f"{_figure(figure['value'], unit)} | {rows_table.number(figure['mean'], unit)} | "
                     f"{rows_table.number(figure['std'], unit)} | {_count(figure['under'], 'min')} | "
                     f"{_count(figure['over'], 'max')} |")

    misses = [(row, sample) for row in rows for sample in stats[row["name"]]["misses"]]
    lines += ["", "## 2. Samples that miss a row", ""]
    if misses:
        lines += ["The table lists every sample that misses a row, with its figure.", "",
                  "| row | limit | sample | figure |", "|---|---|---|---|"]
        for row, sample in misses:
            unit = row.get("unit", "")
            lines.append(f"| {_label(row)} | {rows_table.limit_text(row, unit)} | {sample} | "
                         f"{_figure(found[row['name']][sample], unit)} |")
    else:
        lines.append("Every sample meets every row.")

    runs    = sum(count for count, _ in budget.values())
    seconds = sum(value for _, value in budget.values())
    lines += ["", "## 3. Runs and time", "",
              "The table gives the runs of the folder and their one-core seconds. Each run leaves a command file "
              "written as it starts (run.log.cmd, and extract.log.cmd or netgen.log.cmd for the extraction and "
              "LVS of the amplifier) and a log last written as it ends. A run's seconds are the log's time less "
              "the command file's, summed over the runs. The sum is the one-core time when no two runs share a "
              "core, as with -j 2 on two cores.", "",
              "| runs of | runs | one-core seconds |", "|---|---|---|"]
    for key, (count, value) in budget.items():
        lines.append(f"| {key} | {count} | {value:,.0f} |")
    lines.append(f"| all | {runs} | {seconds:,.0f} |")
    if cpu is not None:
        lines += ["", f"The processor time that the system counted for signoff sim and its children was "
                      f"{cpu:,.0f} s."]
    return "\n".join(lines) + "\n", stats, (runs, seconds)


# -------------------------------------------------------------------- run --

def simulate(out, samples, jobs):
    """The signoff sim run into out/run; its folder, its command and the processor seconds of it and its children."""
    folder = pathlib.Path(out) / "run"
    if folder.exists():
        shutil.rmtree(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"mismatch_500: running signoff sim {common.CONFIG} {' '.join(BENCHES)} --corner {CORNER} "
          f"--samples {samples} -j {jobs} --out {folder}", flush=True)
    stdout, _, shown, folder, _ = signoff_sim.run(BENCHES, folder, StudyError, schematic=False, corner=CORNER,
                                                  samples=samples, jobs=jobs, timeout=TIMEOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu   = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (pathlib.Path(out) / "signoff.log").write_text(stdout)
    return folder, f"{shown} --out {folder}", cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch samples of the cmrr, ac and codes benches at tt")
    parser.add_argument("--run", help="a finished run folder, read without simulating")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    try:
        if args.samples < 2:
            raise StudyError(f"--samples {args.samples}: at least 2")
        rows = study_rows()
        if args.run:
            folder, cpu = pathlib.Path(args.run), None
            source = (f"Made by python -m potwell.analysis.mismatch_500 --run {folder} from that finished signoff "
                      f"sim run, asked for {args.samples} samples. The folder does not record its command or commit.")
        else:
            commit = common.commit_of()
            cores  = sorted(os.sched_getaffinity(0))
            cores  = ("core " if len(cores) == 1 else "cores ") + ", ".join(str(core) for core in cores)
            out.mkdir(parents=True, exist_ok=True)
            folder, command, cpu = simulate(out, args.samples, args.jobs)
            source = (f"Made by python -m potwell.analysis.mismatch_500 on commit {commit}, from the run of "
                      f"{command} on {cores}.")
        found, netlist, budget = read_run(folder, args.samples, rows)
        text, stats, (runs, seconds) = report(rows, found, netlist, budget, args.samples, source, cpu)
    except StudyError as problem:
        print(f"mismatch_500: {problem}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(table_rst(rows, stats))
    for row in rows:
        figure, unit = stats[row["name"]], row.get("unit", "")
        print(f"mismatch_500: {_label(row)}: worst {_figure(figure['value'], unit)} at sample "
              f"{figure['worst']}, {len(figure['misses'])} of {args.samples} samples miss it")
    print(f"mismatch_500: {runs} runs, {seconds:,.0f} one-core seconds summed from the runs' file times")
    return common.write_report(out / "report.md", text, "mismatch_500", echo=False)


if __name__ == "__main__":
    sys.exit(main())
