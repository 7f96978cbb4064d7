# ---------------------------------------------------------------------------
# datasheet.py   the datasheet's plots and HTML from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import io
import math
import pathlib
import re
import sys
from xml.sax.saxutils import escape

import docutils.core
import docutils.utils

from potwell.analysis import rows_table
from potwell.analysis.common import LIMITS, ROOT, StudyError, run_figures

RUN   = pathlib.Path("build") / "signoff" / "ccia"
OUT   = pathlib.Path("build") / "datasheet"
DOC   = pathlib.Path("doc") / "datasheet.rst"
CODES = tuple(range(16))

# the histogram's row, the rows whose limits it marks, and its bin width
HISTOGRAM_ROW = "cmrr"
MARKED_ROWS   = ("cmrr", "cmrr_stretch")
BIN_DB        = 2.0

# the single-pole curves, 1 kHz to 100 MHz
FREQUENCIES = (1e3, 1e8)
CURVE_POINTS = 61

# ------------------------------------------------------------------ frame --

WIDTH, HEIGHT = 640, 400
LEFT, RIGHT   = 70, 30
TOP, BOTTOM   = 40, 60
COLOURS = ("#1f4e79", "#a23b2a", "#2e7d32", "#6a3d9a", "#b8860b", "#00838f", "#c2185b", "#455a64")


# ----------------------------------------------------------------- reading --

def resolve(path):
    path = pathlib.Path(path)
    return path if path.is_absolute() else ROOT / path


def read_values(folder):
    """The run's values.csv by row; a missing folder, a missing file or a garbled line fails."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no run folder {folder}: run make signoff first")
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"no values.csv in {folder / 'spec'}")
    try:
        return rows_table.read_values(path.read_text())
    except StudyError as problem:
        raise StudyError(f"{path}: {problem}") from None


def spec_rows(path=LIMITS):
    return {row.get("name"): row for row in rows_table.read_rows([path])}


def codes_at_tt(folder):
    """(code, gain in dB, bandwidth in kHz) of every code, from the ac_codes run at tt."""
    names = [f"gain_db_code{code}" for code in CODES] + [f"bw_khz_code{code}" for code in CODES]
    figures = run_figures(folder, "ac_codes", "tt", names)
    return [(code, figures[f"gain_db_code{code}"], figures[f"bw_khz_code{code}"]) for code in CODES]


def samples_of(values, row):
    """Every figure of a row with samples, exactly samples times corners of them, each place once."""
    name = row.get("name")
    samples, corners = row.get("samples"), row.get("corners") or ["tt"]
    if not isinstance(samples, int) or samples < 1:
        raise StudyError(f"the row {name} has no samples")
    expected = samples * len(corners)
    entries = values.get(name, [])
    if len(entries) != expected:
        raise StudyError(f"values.csv holds {len(entries)} figures of {name}, not the {expected} samples "
                         f"of the row")
    places = [entry[0] for entry in entries]
    if len(set(places)) != len(places):
        raise StudyError(f"values.csv repeats a sample of {name}")
    figures = [entry[1] for entry in entries]
    if not all(math.isfinite(value) for value in figures):
        raise StudyError(f"values.csv holds a figure of {name} that is not finite")
    return figures


# ----------------------------------------------------------------- figures --

def single_pole(gain_db, bandwidth_khz, frequency):
    """The gain in dB at a frequency of a single pole through the gain at 1 kHz and the bandwidth."""
    pole = bandwidth_khz * 1e3
    flat = gain_db + 10 * math.log10(1 + (1e3 / pole) ** 2)
    return flat - 10 * math.log10(1 + (frequency / pole) ** 2)


def histogram(values, width):
    """The lower edge of the first bin and the count of each bin. A value on an edge counts in the
    bin above it; the bins start at the multiple of width at or under the least value."""
    if not values:
        raise StudyError("no sample to count")
    low = math.floor(min(values) / width) * width
    counts = [0] * (math.floor((max(values) - low) / width) + 1)
    for value in values:
        counts[math.floor((value - low) / width)] += 1
    return low, counts


# ------------------------------------------------------------------ drawing --

class Axes:
    """A plot area with linear y and linear or logarithmic x."""

    def __init__(self, x_range, y_range, box, log_x=False):
        self.log_x = log_x
        self.x_range = tuple(math.log10(value) for value in x_range) if log_x else x_range
        self.y_range = y_range
        self.box = box

    def x(self, value):
        low, high = self.x_range
        value = math.log10(value) if self.log_x else value
        left, _, right, _ = self.box
        return left + (value - low) / (high - low) * (right - left)

    def y(self, value):
        low, high = self.y_range
        _, top, _, bottom = self.box
        return bottom - (value - low) / (high - low) * (bottom - top)


def text(x, y, content, anchor="middle", size=12, rotate=False):
    turn = f' transform="rotate(-90 {x:.1f} {y:.1f})"' if rotate else ""
    return (f'<text x="{x:.1f}" y="{y:.1f}" font-family="sans-serif" font-size="{size}" '
            f'text-anchor="{anchor}"{turn}>{escape(content)}</text>')


def polyline(points, colour, dashed=False):
    dash = ' stroke-dasharray="5 4"' if dashed else ""
    coordinates = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
    return f'<polyline fill="none" stroke="{colour}" stroke-width="1.5"{dash} points="{coordinates}"/>'


def frame(axes, x_ticks, y_ticks, x_label, y_label, x_text="{:g}".format, y_text="{:g}".format):
    """The box, the ticks with their grid and the axis labels."""
    left, top, right, bottom = axes.box
    parts = [f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" '
             f'fill="none" stroke="black"/>']
    for tick in x_ticks:
        x = axes.x(tick)
        parts.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{bottom}" stroke="#dddddd"/>')
        parts.append(text(x, bottom + 16, x_text(tick)))
    for tick in y_ticks:
        y = axes.y(tick)
        parts.append(f'<line x1="{left}" y1="{y:.1f}" x2="{right}" y2="{y:.1f}" stroke="#dddddd"/>')
        parts.append(text(left - 6, y + 4, y_text(tick), anchor="end"))
    parts.append(text((left + right) / 2, bottom + 36, x_label))
    parts.append(text(left - 48, (top + bottom) / 2, y_label, rotate=True))
    return parts


def document(width, height, title, parts):
    body = "\n".join([text(width / 2, 22, title, size=14)] + parts)
    return (f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
            f'viewBox="0 0 {width} {height}">\n<rect width="{width}" height="{height}" fill="white"/>\n'
            f"{body}\n</svg>\n")


def hertz(value):
    """A decade of frequency as 1 kHz, 10 kHz and so on."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def steps(low, high, step):
    """Multiples of step from low to high, both ends included."""
    first = math.ceil(low / step - 1e-9)
    last = math.floor(high / step + 1e-9)
    return [index * step for index in range(first, last + 1)]


def padded(values, step):
    return math.floor(min(values) / step) * step, math.ceil(max(values) / step) * step


# ------------------------------------------------------------------- plots --

def plot_codes(codes):
    """Gain and bandwidth against the code, in two panels."""
    height = 2 * HEIGHT - 60
    split = TOP + (height - TOP - BOTTOM) // 2
    gains = [gain for _, gain, _ in codes]
    bandwidths = [bandwidth for _, _, bandwidth in codes]
    x_range = (CODES[0], CODES[-1])
    parts = []

    # gain panel
    gain_range = padded(gains, 5.0)
    gain_axes = Axes(x_range, gain_range, (LEFT, TOP, WIDTH - RIGHT, split - 30))
    parts += frame(gain_axes, CODES, steps(*gain_range, 5.0), "code", "gain at 1 kHz (dB)")
    parts.append(polyline([(gain_axes.x(code), gain_axes.y(gain)) for code, gain, _ in codes], COLOURS[0]))

    # bandwidth panel
    bandwidth_range = padded(bandwidths, 100.0)
    bandwidth_axes = Axes(x_range, bandwidth_range, (LEFT, split + 20, WIDTH - RIGHT, height - BOTTOM))
    parts += frame(bandwidth_axes, CODES, steps(*bandwidth_range, 100.0), "code", "-3 dB bandwidth (kHz)")
    parts.append(polyline([(bandwidth_axes.x(code), bandwidth_axes.y(bandwidth))
                           for code, _, bandwidth in codes], COLOURS[1]))
    return document(WIDTH, height, "Gain and bandwidth per code at tt", parts)


def plot_bode(codes):
    """The gain against frequency of each code as a single pole through its two figures."""
    low, high = (math.log10(value) for value in FREQUENCIES)
    frequencies = [10 ** (low + (high - low) * index / (CURVE_POINTS - 1)) for index in range(CURVE_POINTS)]
    curves = [[(frequency, single_pole(gain, bandwidth, frequency)) for frequency in frequencies]
              for _, gain, bandwidth in codes]
    y_range = padded([gain for curve in curves for _, gain in curve], 10.0)
    axes = Axes(FREQUENCIES, y_range, (LEFT, TOP, WIDTH - RIGHT, HEIGHT - BOTTOM), log_x=True)
    decades = [10.0 ** power for power in range(round(low), round(high) + 1)]
    parts = frame(axes, decades, steps(*y_range, 10.0), "frequency", "gain (dB)", x_text=hertz)
    for (code, _, _), curve in zip(codes, curves):
        points = [(axes.x(frequency), axes.y(gain)) for frequency, gain in curve]
        parts.append(polyline(points, COLOURS[code % len(COLOURS)]))
        if code in (CODES[0], CODES[len(CODES) // 2], CODES[-1]):
            parts.append(text(points[0][0] + 4, points[0][1] - 4, f"code {code}", anchor="start", size=11))
    parts.append(text(WIDTH / 2, HEIGHT - 6, "single-pole curves from each code's gain at 1 kHz and "
                      "-3 dB bandwidth, not a simulated sweep", size=11))
    return document(WIDTH, HEIGHT, "Gain against frequency per code at tt", parts)


def plot_histogram(values, limits, width=BIN_DB):
    """The samples' histogram with the rows' limits marked."""
    low, counts = histogram(values, width)
    high = low + width * len(counts)
    x_range = (min(low, min(limits.values()) - width), max(high, max(limits.values()) + width))
    x_range = padded(x_range, 10.0)
    y_range = (0, max(5, math.ceil(max(counts) / 5) * 5))
    axes = Axes(x_range, y_range, (LEFT, TOP, WIDTH - RIGHT, HEIGHT - BOTTOM))
    parts = frame(axes, steps(*x_range, 10.0), steps(*y_range, 5), "CMRR at 1 kHz (dB)", "samples")
    for index, count in enumerate(counts):
        if not count:
            continue
        left, right = axes.x(low + index * width), axes.x(low + (index + 1) * width)
        top = axes.y(count)
        parts.append(f'<rect x="{left:.1f}" y="{top:.1f}" width="{right - left:.1f}" '
                     f'height="{axes.y(0) - top:.1f}" fill="{COLOURS[0]}" stroke="white"/>')
    _, plot_top, _, plot_bottom = axes.box
    for name, limit in limits.items():
        x = axes.x(limit)
        parts.append(polyline([(x, plot_top), (x, plot_bottom)], COLOURS[1], dashed=True))
        parts.append(text(x + 4, plot_top + 14, f"{name} {limit:g} dB", anchor="start", size=11))
    title = f"CMRR of the {len(values)} samples, {width:g} dB bins"
    return document(WIDTH, HEIGHT, title, parts)


# ------------------------------------------------------------------ render --

def plot_section(source, plots, run):
    """The plots as one more numbered section after the document's last."""
    numbers = re.findall(r"^(\d+)\. .+\n=+[ \t]*$", source, re.MULTILINE)
    if not numbers:
        raise StudyError("the datasheet holds no numbered section")
    number = int(numbers[-1]) + 1
    title = f"{number}. Plots"
    lines = ["", "", title, "=" * len(title), "",
             f"The plots are drawn by ``make datasheet`` from the sign-off run in {run}.", ""]
    for name, caption in plots:
        lines += [f".. figure:: {name}", "", f"   {caption}", ""]
    return "\n".join(lines)


def render(source, source_path):
    """The document as HTML; any warning of docutils fails."""
    stream = io.StringIO()
    settings = {"halt_level": 2, "report_level": 2, "warning_stream": stream,
                "output_encoding": "unicode", "embed_stylesheet": True}
    try:
        return docutils.core.publish_string(source, source_path=str(source_path), writer="html5",
                                            settings_overrides=settings)
    except docutils.utils.SystemMessage as message:
        raise StudyError(f"{source_path} does not render: {message}") from None


def build(run, out, doc=DOC, limits=LIMITS):
    """Writes the plots and the HTML into out; the names written."""
    run, out, doc = resolve(run), resolve(out), resolve(doc)
    values = read_values(run)
    rows = spec_rows(limits)
    for name in MARKED_ROWS:
        if name not in rows or rows[name].get("min") is None:
            raise StudyError(f"the specification has no {name} row with a min")
    cmrr = samples_of(values, rows[HISTOGRAM_ROW])
    codes = codes_at_tt(run)
    if not doc.is_file():
        raise StudyError(f"no datasheet at {doc}")
    source = doc.read_text(encoding="utf-8")

    plots = {
        "gain_codes.svg": (plot_codes(codes), "Gain at 1 kHz and -3 dB bandwidth per code at tt "
                                              "(ac_codes bench)."),
        "bode.svg": (plot_bode(codes), "Gain against frequency per code at tt, drawn as single-pole "
                                       "curves from each code's gain and bandwidth."),
        "cmrr_histogram.svg": (plot_histogram(cmrr, {name: rows[name]["min"] for name in MARKED_ROWS}),
                               f"CMRR at 1 kHz in the {len(cmrr)} samples of the cmrr row."),
    }
    try:
        shown = run.relative_to(ROOT)
    except ValueError:
        shown = run
    source += plot_section(source, [(name, caption) for name, (_, caption) in plots.items()], shown)
    page = render(source, doc)

    out.mkdir(parents=True, exist_ok=True)
    for name, (drawing, _) in plots.items():
        (out / name).write_text(drawing)
    (out / "datasheet.html").write_text(page, encoding="utf-8")
    return sorted(plots) + ["datasheet.html"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots and HTML from a sign-off run")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.out, args.doc)
    except StudyError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {', '.join(written)} into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
