# ---------------------------------------------------------------------------
# crossings.py   the benches at the supply's ends and over VC
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

from potwell import tables
from potwell.analysis import common, rows_table, signoff_sim
from potwell.analysis.common import CONFIG, LIMITS, ROOT, StudyError

# ------------------------------------------------------------------ studies --

# benches run once at each crossing, and the bench run in the samples of its rows
BENCHES = ("ac", "codes", "supply", "startup", "shutdown", "reference", "conveyor")
SAMPLED = "cmrr"

CORNERS  = ("tt", "ss_cold", "ff_hot")
SUPPLIES = ("3.0", "3.6")

# VDD studied beside the binding 3.3 V (Potwell CCIA architecture, Section 2)
SUPPLY_RANGE = (3.0, 3.6)

# gain and bandwidth at mid code from VC = 2.8 V to each corner's VDD
VC_BENCH   = "ac"
VC_CORNERS = ("tt", "ss_hot", "ff_cold")
VC_LOW     = 2.8
VC_STEP    = 0.1
VC_ROWS    = ("gain_mid", "bandwidth_mid")

# figures printed beside the rows', read from the run logs
EXTRAS = {"reference": ("iss_0_ua", "iss_15_ua"), "codes": ("gain_db_code0", "gain_db_code15"),
          "startup": ("t_settle_us_code0",)}

# A pending row of the project's own keeps a missed case: the key names the
# row, the supply and the corner.
KEPT_PREFIX = "plan:crossing:"
PENDING     = pathlib.Path("signoff") / "pending"

JOBS = 2

# The whole study takes about half an hour on two cores; each signoff sim
# run is guarded well beyond its own time.
TIMEOUT = 3 * 3600

# The kit's model folder and the corner libraries of the res and cap
# sections; every other library of the folder must leave their parameters
# alone.
KIT_MODELS = pathlib.Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
PASSIVE_CORNERS = ("cornerRES.lib", "cornerCAP.lib")

WHERE       = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$")
SECTION     = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
PARAMETER   = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.I)
INCLUDE     = re.compile(r"^\s*\.include\s+(\S+)", re.I)
DEFINED     = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.I)
NUMBER      = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*$", re.I)


# ----------------------------------------------------------------- options --

def split(text, what):
    """A comma-separated option as a tuple without empty items."""
    items = tuple(item.strip() for item in text.split(","))
    if not items or any(not item for item in items):
        raise StudyError(f"the {what} {text!r} hold an empty item")
    return items


def check_corners(names, known):
    """Each name must be a corner of the specification."""
    for name in names:
        if name not in known:
            raise StudyError(f"corner {name} is not a corner of the specification ({', '.join(known)})")
    if len(set(names)) != len(names):
        raise StudyError(f"a corner repeats in {', '.join(names)}")
    return tuple(names)


def check_supplies(texts, span=SUPPLY_RANGE):
    """Each supply must be a number of volts within the studied range."""
    for text in texts:
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"supply {text!r} is not a number of volts") from None
        if not math.isfinite(value) or not span[0] - 1e-9 <= value <= span[1] + 1e-9:
            raise StudyError(f"supply {text} V lies outside the studied {span[0]:.1f} V to {span[1]:.1f} V")
    if len({float(text) for text in texts}) != len(texts):
        raise StudyError(f"a supply repeats in {', '.join(texts)}")
    return tuple(texts)


def vc_levels(vdd, low=VC_LOW, step=VC_STEP):
    """VC from low to VDD in steps, as the text given to --at."""
    if vdd < low:
        raise StudyError(f"VDD = {vdd:g} V lies under the lowest VC of {low:g} V")
    count = int(math.floor((vdd - low) / step + 1e-6))
    return tuple(f"{low + index * step:.1f}" for index in range(count + 1))


# -------------------------------------------------------------------- rows --

def _kind(row, own):
    if row.get("stretch"):
        return "own, stretch" if own else "stretch"
    return "own" if own else "binding"


def rows(limits=LIMITS, config=ROOT / CONFIG, benches=BENCHES + (SAMPLED,), sampled=SAMPLED):
    """The [[spec]] rows of the benches, from the specification and the configuration.

    A row with samples is taken on the sampled bench alone; the mismatch rows
    of the other benches hold the same limits as their rows without samples.
    """
    found = []
    for path, own in ((limits, False), (config, True)):
        data = tables.read(path, "the configuration" if own else "the specification", StudyError)
        entries = data.get("spec", [])
        if not isinstance(entries, list):
            raise StudyError(f"{path}: [[spec]] is not a list of rows")
        for entry in entries:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise StudyError(f"{path}: a row without a name")
            name, figure, samples = entry["name"], entry.get("figure"), entry.get("samples", 0)
            if not isinstance(figure, str) or figure.count(".") != 1:
                raise StudyError(f"row {name}: figure {figure!r} is not BENCH.NAME")
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
                raise StudyError(f"row {name}: samples {samples!r} is not a count")
            bench, value = figure.split(".")
            if bench not in benches or bool(samples) != (bench == sampled):
                continue
            limits_of = {}
            for key in ("min", "max"):
                if key in entry:
                    bound = entry[key]
                    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
                        raise StudyError(f"row {name}: {key} {bound!r} is not a number")
                    limits_of[key] = float(bound)
            if not limits_of:
                raise StudyError(f"row {name} has neither min nor max")
            at = entry.get("at", {})
            if not isinstance(at, dict) or set(at) - {"temp"} or isinstance(at.get("temp", 0), (list, bool)):
                raise StudyError(f"row {name}: the crossings take one fixed temperature alone in at, not {at!r}")
            found.append({"name": name, "bench": bench, "figure": value, "min": limits_of.get("min"),
                          "max": limits_of.get("max"), "unit": entry.get("unit", ""), "kind": _kind(entry, own),
                          "samples": samples, "at": dict(at)})
    missing = [bench for bench in benches if not any(row["bench"] == bench for row in found)]
    if missing:
        raise StudyError(f"no row reads the bench {', '.join(missing)}")
    return found


def samples_of(found, sampled=SAMPLED):
    """The one sample count of the sampled bench's rows."""
    counts = {row["samples"] for row in found if row["bench"] == sampled}
    if len(counts) != 1:
        raise StudyError(f"the {sampled} rows must share one sample count, not {sorted(counts)}")
    return counts.pop()


# ------------------------------------------------------------------ judging --

def margin(row, value):
    """Distance inside the row's limits, in its unit; negative past a limit."""
    found = []
    if row["min"] is not None:
        found.append(value - row["min"])
    if row["max"] is not None:
        found.append(row["max"] - value)
    return min(found)


def meets(row, value):
    return margin(row, value) >= 0


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{low:g}{unit} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def parse_where(where):
    """A run's place in values.csv as its corner, its changed conditions and its sample."""
    match = WHERE.match(where.strip())
    if not match:
        raise StudyError(f"values.csv: cannot read the place {where!r}")
    corner, changes, sample = match.groups()
    conditions = dict(item.split("=", 1) for item in changes.split())
    return corner, conditions, int(sample) if sample else None


def _same(text, value):
    try:
        return abs(float(text) - float(value)) < 1e-6
    except ValueError:
        raise StudyError(f"values.csv: {text!r} is no level") from None


def pick(entries, corner, condition, level):
    """The entries of one corner at one level of a condition, as (sample, value, netlist)."""
    picked = []
    for where, value, _, netlist in entries:
        place, conditions, sample = parse_where(where)
        if place == corner and condition in conditions and _same(conditions[condition], level):
            picked.append((sample, value, netlist))
    return picked


def worst_sample(row, picked):
    """The sample of least margin; a tie goes to the lower sample."""
    if not picked:
        raise StudyError(f"row {row['name']} has no sample to judge")
    return min(picked, key=lambda entry: (margin(row, entry[1]), entry[0]))


def judge(found, values, corners, supplies, samples, condition="vdd"):
    """Each row's figure at each crossing, {(row, corner, level): case}."""
    cases = {}
    for row in found:
        entries = values.get(row["name"])
        if not entries:
            raise StudyError(f"row {row['name']} has no figure in the run")
        expected = samples if row["samples"] else 1
        for corner in corners:
            for level in supplies:
                picked = pick(entries, corner, condition, level)
                where = f"{corner} at {condition} = {level}"
                if len(picked) != expected:
                    raise StudyError(f"row {row['name']} has {len(picked)} figures at {where}, not {expected}")
                if row["samples"]:
                    numbers = sorted(entry[0] for entry in picked)
                    if numbers != list(range(1, samples + 1)):
                        raise StudyError(f"row {row['name']} at {where}: samples {numbers} are not 1 to {samples}")
                    sample, value, netlist = worst_sample(row, picked)
                else:
                    sample, value, netlist = None, picked[0][1], picked[0][2]
                cases[(row["name"], corner, level)] = {"row": row, "corner": corner, "level": level,
                                                       "value": value, "sample": sample, "netlist": netlist,
                                                       "met": meets(row, value)}
    return cases


def kept_key(case):
    """The pending key that keeps a missed case: row, supply as 3v0, corner."""
    supply = f"{float(case['level']):.1f}".replace(".", "v")
    return f"{KEPT_PREFIX}{case['row']['name']}_{supply}_{case['corner']}"


def read_pending(text):
    """The project's own crossing rows of the pending list, {key: reason}."""
    kept = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#") or not stripped.startswith(KEPT_PREFIX):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2:
            raise StudyError(f"pending line {number}: {parts[0]} has no reason")
        if parts[0] in kept:
            raise StudyError(f"pending line {number}: {parts[0]} repeats")
        kept[parts[0]] = parts[1]
    return kept


def verdict(cases, kept, found, known):
    """The misses that no pending row keeps, and the pending rows that keep no miss.

    A stretch row's miss is listed and gates nothing. A pending row of a
    crossing that this run left out is not judged, but its key must name a
    row, a supply and a corner.
    """
    held = [case for case in cases.values() if not case["met"] and "stretch" not in case["row"]["kind"]]
    unkept = [case for case in held if kept_key(case) not in kept]
    keys = {kept_key(case): case for case in cases.values()}
    names = {row["name"] for row in found}
    idle = []
    for key in sorted(kept):
        if key in keys:
            if keys[key]["met"] or "stretch" in keys[key]["row"]["kind"]:
                idle.append(f"pending row {key} keeps no miss of this run")
        elif not _names_a_crossing(key[len(KEPT_PREFIX):], names, known):
            idle.append(f"pending row {key} names no row, supply and corner")
    return unkept, idle


def _names_a_crossing(rest, names, known):
    for corner in known:
        head, _, tail = rest.rpartition(f"_{corner}")
        if tail or not head:
            continue
        row, _, supply = head.rpartition("_")
        if row in names and re.fullmatch(r"\d+v\d", supply):
            return True
    return False


# ----------------------------------------------------- res and cap corners --

def sections(text):
    """The parameters that each section of a corner library sets, {section: {name}}."""
    found, current = {}, None
    for line in text.splitlines():
        start = SECTION.match(line)
        if start:
            current = start.group(1).lower()
            found.setdefault(current, set())
            continue
        if SECTION_END.match(line):
            current = None
            continue
        parameter = PARAMETER.match(line)
        if parameter and current is not None:
            found[current].add(parameter.group(1).lower())
    if not found or not any(found.values()):
        raise StudyError("the corner library holds no section that sets a parameter")
    return found


def includes(text):
    return {match.group(1) for match in map(INCLUDE.match, text.splitlines()) if match}


def definitions(text):
    """Names of the subcircuits and models that a model library defines."""
    return {match.group(1).lower() for match in map(DEFINED.match, text.splitlines()) if match}


def mentions(text, names):
    """Which of the names a library's text uses, comments left out."""
    found = set()
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        words = set(re.findall(r"\w+", line.lower()))
        found |= names & words
    return found


def instances(text, models):
    """Lines of a netlist that place a kit resistor or capacitor, and its fixed R and C elements.

    Returns the offending lines and the counts of R and C elements whose
    value is a plain number.
    """
    placed, fixed = [], {"R": 0, "C": 0}
    for line in _joined(text):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        head = words[0][0].upper()
        plain = [word.lower() for word in words[1:] if "=" not in word]
        if head == "X":
            if plain and plain[-1] in models:
                placed.append(line.strip())
        elif head in fixed:
            if len(words) == 4 and NUMBER.match(words[3]):
                fixed[head] += 1
            else:
                placed.append(line.strip())
    return placed, fixed


def _joined(text):
    """A netlist's lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def passive_check(kit, netlists):
    """The res and cap corners against the design: their parameters, the libraries that use them and the netlists.

    kit is the model folder; netlists maps a label to a netlist's text.
    """
    kit = pathlib.Path(kit)
    read, parameters, models = [], set(), set()
    own_files = set()
    for name in PASSIVE_CORNERS:
        text = _read(kit / name)
        read.append(name)
        for found in sections(text).values():
            parameters |= found
        for included in includes(text):
            own_files.add(included)
    for name in sorted(own_files):
        models |= definitions(_read(kit / name))
        read.append(name)
    if not models:
        raise StudyError("the resistor and capacitor libraries define no model")
    elsewhere = {}
    for path in sorted(kit.glob("*.lib")):
        if path.name in own_files or path.name in PASSIVE_CORNERS:
            continue
        used = mentions(_read(path), parameters)
        read.append(path.name)
        if used:
            elsewhere[path.name] = sorted(used)
    placed, fixed = {}, {"R": 0, "C": 0}
    for label, text in netlists.items():
        lines, counts = instances(text, models)
        if lines:
            placed[label] = lines
        for head in fixed:
            fixed[head] += counts[head]
    return {"read": read, "parameters": sorted(parameters), "models": sorted(models), "elsewhere": elsewhere,
            "placed": placed, "fixed": fixed, "netlists": sorted(netlists), "acts": bool(elsewhere or placed)}


def _read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as problem:
        raise StudyError(f"cannot read {path}: {problem.strerror}") from None


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / KIT_MODELS
    if not folder.is_dir():
        raise StudyError(f"no kit model folder {folder}")
    return folder


def design_netlists(folders):
    """The schematics of the cells and the netlists that the runs extracted."""
    found = {f"cells/{path.name}": path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))}
    for folder in folders:
        for path in sorted((pathlib.Path(folder) / "netlists").glob("*.spice")):
            found.setdefault(f"extracted {path.name}", path.read_text())
    if not any(label.startswith("extracted") for label in found):
        raise StudyError("the runs left no extracted netlist to search")
    return found


# --------------------------------------------------------------------- run --

class Runs:
    """signoff sim runs with their count and the processor time of all they started."""

    def __init__(self):
        self.count, self.seconds, self.wall = 0, 0.0, 0.0

    def sim(self, benches, out, corners, at, samples):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start  = time.monotonic()
        stdout, code, shown, folder, last = signoff_sim.run(
            benches, out, StudyError, schematic=False, corner=",".join(corners), samples=samples, at=at,
            jobs=JOBS, timeout=TIMEOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.wall += time.monotonic() - start
        self.seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        runs = [path for bench in benches for path in (folder / "spec" / bench).glob("*/run.log")]
        self.count += len(runs)
        table = folder / "spec" / "values.csv"
        if not table.is_file():
            raise StudyError(f"{shown} wrote no {table} ({last})")
        return folder, rows_table.read_values(table.read_text()), shown


def crossings_run(out, found, corners, supplies, samples, runs):
    """The benches once at each crossing and the sampled bench in its samples."""
    at = f"vdd={','.join(supplies)}"
    plain, values, shown = runs.sim(BENCHES, out / "benches", corners, at, 0)
    sampled, more, shown_sampled = runs.sim((SAMPLED,), out / SAMPLED, corners, at, samples)
    values.update(more)
    extras = {}
    for bench, names in EXTRAS.items():
        for corner in corners:
            for level in supplies:
                extras[(bench, corner, level)] = common.run_figures(plain, bench, f"{corner}_vdd_{level}", names)
    return {"values": values, "extras": extras, "folders": (plain, sampled), "commands": (shown, shown_sampled)}


def vc_run(out, corners, runs, specification=LIMITS):
    """Gain and bandwidth at mid code over VC, one run for each corner's VDD."""
    known = common.corners(specification)
    by_supply = {}
    for corner in corners:
        by_supply.setdefault(known[corner]["vdd"], []).append(corner)
    found, commands, folders = {}, [], []
    for vdd, group in sorted(by_supply.items()):
        levels = vc_levels(vdd)
        folder, values, shown = runs.sim((VC_BENCH,), out / f"vc_{vdd:g}", group, f"vc={','.join(levels)}", 0)
        commands.append(shown)
        folders.append(folder)
        for corner in group:
            for level in levels:
                point = {}
                for name in VC_ROWS:
                    picked = pick(values.get(name, []), corner, "vc", level)
                    if len(picked) != 1:
                        raise StudyError(f"row {name} has {len(picked)} figures at {corner}, VC = {level} V")
                    point[name] = picked[0][1]
                    point["netlist"] = picked[0][2]
                found[(corner, level)] = point
    return {"points": found, "commands": commands, "folders": folders}


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "an unknown commit"
    if done.returncode != 0:
        return "an unknown commit"
    return done.stdout.strip() + (" with changes" if status.stdout.strip() else "")


# ------------------------------------------------------------------ report --

NETLISTS = {"layout": "extracted", "schematic": "schematic"}


def _figure(value):
    return f"{value:.4g}"


def report(found, cases, corners, supplies, samples, crossing, vc, passive, kept, runs, made):
    columns = [(corner, level) for corner in corners for level in supplies]
    text = ["# Crossings of supply, temperature and process", "",
            f"Made by python -m potwell.analysis.crossings (make crossings) on {made}. "
            f"{runs.count} ngspice runs took {runs.seconds:.0f} one-core seconds ({runs.wall:.0f} s on {JOBS} "
            "cores), extraction included. The commands were:", ""]
    text += [f"- `{command}`" for command in crossing["commands"] + tuple(vc["commands"])]
    text += ["", "## 1. Rows at each crossing", "",
             f"Each row of these benches is judged at each corner and supply, the {SAMPLED} rows in the worst of "
             f"{samples} samples (its number in brackets). The rows with samples of the other benches hold the "
             "same limits as their rows without samples, so they are not repeated. A figure marked * misses its "
             "row.", ""]
    header = "| row | kind | limit | netlist | " + " | ".join(f"{c} {v} V" for c, v in columns) + " |"
    text += [header, "|" + "---|" * (4 + len(columns))]
    for row in found:
        cells, netlists = [], set()
        for corner, level in columns:
            case = cases[(row["name"], corner, level)]
            netlists.add(NETLISTS.get(case["netlist"], case["netlist"]))
            mark = "" if case["met"] else " *"
            sample = f" ({case['sample']})" if case["sample"] is not None else ""
            cells.append(f"{_figure(case['value'])}{sample}{mark}")
        text.append(f"| {row['name']} | {row['kind']} | {limit_text(row)} | {', '.join(sorted(netlists))} | "
                    + " | ".join(cells) + " |")

    misses = [case for case in cases.values() if not case["met"]]
    text += ["", "## 2. Misses", ""]
    if not misses:
        text.append("Every row is met at every crossing.")
    for case in misses:
        row = case["row"]
        unit = f" {row['unit']}" if row["unit"] else ""
        sample = f", sample {case['sample']}" if case["sample"] is not None else ""
        if "stretch" in row["kind"]:
            held = "a stretch row, listed"
        else:
            held = f"kept as {kept_key(case)}" if kept_key(case) in kept else "not kept in signoff/pending"
        text.append(f"- {row['name']} ({row['kind']}): {_figure(case['value'])}{unit} at {case['corner']}, "
                    f"{case['level']} V{sample}, against {limit_text(row)}; {held}")

    text += ["", "## 3. The ends of the code", "",
             "The reference bench's ISS sink at codes 0 and 15 (the conveyor bench holds ISS at 1.8 uA), the codes "
             "bench's gain at codes 0 and 15, and the startup bench's settling time at code 0.", "",
             "| corner | VDD (V) | ISS code 0 (uA) | ISS code 15 (uA) | gain code 0 (dB) | gain code 15 (dB) | "
             "start-up code 0 (us) |", "|---|---|---|---|---|---|---|"]
    for corner, level in columns:
        iss = crossing["extras"][("reference", corner, level)]
        gain = crossing["extras"][("codes", corner, level)]
        start = crossing["extras"][("startup", corner, level)]
        text.append(f"| {corner} | {level} | {iss['iss_0_ua']:.4g} | {iss['iss_15_ua']:.4g} | "
                    f"{gain['gain_db_code0']:.2f} | {gain['gain_db_code15']:.2f} | {start['t_settle_us_code0']:.2f} |")

    text += ["", "## 4. Resistor and capacitor corners", ""]
    parameters = ", ".join(passive["parameters"])
    if passive["acts"]:
        text.append("The crossing of the resistor and capacitor corners against the MOS corner can act:")
        text += [f"- {name} uses {', '.join(used)}" for name, used in passive["elsewhere"].items()]
        text += [f"- {label}: {line}" for label, lines in passive["placed"].items() for line in lines]
    else:
        text += ["The crossing of the resistor and capacitor corners against the MOS corner does not act. The "
                 f"res and cap sections set only {parameters}. Of the kit's libraries, only the resistor and "
                 "capacitor models use them, and no netlist of the design places any of those "
                 f"{len(passive['models'])} models. The extracted wiring is {passive['fixed']['R']} resistors and "
                 f"{passive['fixed']['C']} capacitors of fixed value, which no section parameter reaches."]
    text += ["", f"Read under $PDK_ROOT/{KIT_MODELS}: {', '.join(passive['read'])}.", "",
             f"Searched: {', '.join(passive['netlists'])}.", "",
             f"Models searched for: {', '.join(passive['models'])}."]

    text += ["", "## 5. Gain and bandwidth over VC", "",
             f"Mid code, VC from {VC_LOW:.1f} V to VDD in {VC_STEP:.1f} V steps, reported and not judged.", "",
             "| corner | VC (V) | gain (dB) | bandwidth (kHz) | netlist |", "|---|---|---|---|---|"]
    for (corner, level), point in vc["points"].items():
        text.append(f"| {corner} | {level} | {point['gain_mid']:.2f} | {point['bandwidth_mid']:.1f} | "
                    f"{NETLISTS.get(point['netlist'], point['netlist'])} |")
    return "\n".join(text) + "\n"


# -------------------------------------------------------------------- main --

def main(argv=None):
    parser = argparse.ArgumentParser(description="the benches at the supply's ends and the gain over VC")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--supplies", default=",".join(SUPPLIES))
    parser.add_argument("--vc-corners", default=",".join(VC_CORNERS))
    args = parser.parse_args(argv)
    out = ROOT / args.out

    try:
        known     = common.corners(LIMITS)
        corners   = check_corners(split(args.corners, "corners"), known)
        supplies  = check_supplies(split(args.supplies, "supplies"))
        vc_corner = check_corners(split(args.vc_corners, "corners"), known)
        found     = rows()
        samples   = samples_of(found)
        kept      = read_pending(_read(ROOT / PENDING))
        models    = kit_models()
        runs      = Runs()
        crossing  = crossings_run(out / "runs", found, corners, supplies, samples, runs)
        cases     = judge(found, crossing["values"], corners, supplies, samples)
        vc        = vc_run(out / "runs", vc_corner, runs)
        passive   = passive_check(models, design_netlists(crossing["folders"] + tuple(vc["folders"])))
        text      = report(found, cases, corners, supplies, samples, crossing, vc, passive, kept, runs, commit())
    except StudyError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1

    unkept, idle = verdict(cases, kept, found, known)
    failures = [f"{case['row']['name']} misses at {case['corner']}, {case['level']} V ({_figure(case['value'])}) "
                f"and no pending row {kept_key(case)} keeps it" for case in unkept]
    failures += idle
    if passive["acts"]:
        failures.append("the resistor and capacitor corners can act on the design, and no run covers them")
    print(f"crossings: {runs.count} ngspice runs, {runs.seconds:.0f} one-core seconds, {runs.wall:.0f} s wall")
    return common.write_report(out / "report.md", text, "crossings", failures)


if __name__ == "__main__":
    sys.exit(main())
