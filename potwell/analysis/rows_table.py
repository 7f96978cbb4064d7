# ---------------------------------------------------------------------------
# rows_table.py   each row's worst figure from a sign-off run
# ---------------------------------------------------------------------------

# The table is written from a run's values.csv for the documents: for each
# row of the limits file (and the configuration's own rows), the figure
# nearest a limit with its corner or sample, and the least and greatest. It
# judges nothing; signoff's report is the verdict.

import argparse
import csv
import io
import pathlib
import sys

from potwell import tables
from potwell.analysis.common import CONFIG, LIMITS, ROOT, StudyError

VALUES = pathlib.Path("build") / "signoff" / "ccia" / "spec" / "values.csv"
COLUMNS = ("row", "where", "value", "unit", "netlist")


# ----------------------------------------------------------------- reading --

def read_values(text):
    """Rows of values.csv as {row: [(where, value, unit, netlist)]}; a garbled line fails."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise StudyError(f"values.csv must open with the columns {', '.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise StudyError(f"values.csv line {number} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = line
        try:
            figure = float(value)
        except ValueError:
            raise StudyError(f"values.csv line {number}: {value!r} is no number") from None
        found.setdefault(row, []).append((where, figure, unit, netlist))
    return found


def read_rows(paths):
    """Every [[spec]] row of the limits file and the configuration, in order."""
    rows = []
    for path in paths:
        data = tables.read(path, str(path), StudyError)
        rows += [row for row in data.get("spec", []) if isinstance(row, dict)]
    return rows


# ----------------------------------------------------------------- figures --

def margin(row, value):
    """How far a figure lies inside the row's nearer limit; negative where it misses the row."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise StudyError(f"the row {row.get('name')} has neither min nor max")
    found = [value - low] if low is not None else []
    found += [high - value] if high is not None else []
    return min(found)


def worst(row, entries):
    """The entry nearest the row's limit: least for a min, greatest for a max, least margin for both."""
    if not entries:
        raise StudyError(f"the row {row.get('name')} has no figure in the run")
    return min(entries, key=lambda entry: (margin(row, entry[1]), entry[0]))


def number(value, unit=""):
    """A figure to four digits, with thousands grouped, and its unit where it has one."""
    text = f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return f"{text} {unit}" if unit else text


def limit_text(row, unit):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low, unit)} to {number(high, unit)}"
    return f"at least {number(low, unit)}" if low is not None else f"at most {number(high, unit)}"


def judged_text(row):
    samples = row.get("samples")
    corners = row.get("corners")
    if row.get("figure", "").endswith(("area_um2", "width_um", "height_um")):
        return "the drawn cell"
    if samples and corners:
        where = f"{samples} samples at each of {len(corners)} corners"
    elif samples:
        where = f"{samples} tt samples"
    else:
        where = "seven corners" if not corners else ", ".join(corners)
    fixed = ", ".join(f"{key} = {value}" for key, value in sorted(row.get("at", {}).items()))
    return f"{where}, at {fixed}" if fixed else where


def table(rows, values):
    """The reStructuredText list-table of every row that the run measured, and the rows it did not."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 16 20 20 20", "",
             "   * - row", "     - limit", "     - judged", "     - worst", "     - least to greatest"]
    absent = []
    for row in rows:
        name = row.get("name")
        entries = values.get(name)
        if not entries:
            absent.append(name)
            continue
        unit = entries[0][2]
        where, value, _, netlist = worst(row, entries)
        least = min(entries, key=lambda entry: (entry[1], entry[0]))
        most = max(entries, key=lambda entry: (entry[1], entry[0]))
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {limit_text(row, unit)}", f"     - {judged_text(row)}",
                  f"     - {number(value, unit)} ({where}, {netlist})",
                  f"     - {number(least[1], unit)} ({least[0]}) to {number(most[1], unit)} ({most[0]})"]
    return "\n".join(lines) + "\n", absent


def main(argv=None):
    parser = argparse.ArgumentParser(description="each row's worst figure from a sign-off run")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--out", default="build/rows/table.rst")
    args = parser.parse_args(argv)
    path = ROOT / args.values
    try:
        if not path.is_file():
            raise StudyError(f"no {args.values}: run make signoff first")
        text, absent = table(read_rows([LIMITS, ROOT / CONFIG]), read_values(path.read_text()))
    except StudyError as problem:
        print(f"rows_table: {problem}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"rows_table: wrote {args.out}; rows with no figure in the run: {', '.join(absent) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
