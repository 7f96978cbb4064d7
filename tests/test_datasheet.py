# ---------------------------------------------------------------------------
# test_datasheet.py   the datasheet's readers, plots and HTML
# ---------------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree

import pytest

from potwell.views import datasheet

StudyError = datasheet.StudyError
HEADER     = "row,where,value,unit,netlist\n"
CMRR_ROW   = {"name": "cmrr", "min": 50.0, "samples": 2, "corners": ["tt", "ss_hot"]}
CODES      = [(code, 4.0 + code, 1200.0 + 10 * code) for code in datasheet.CODES]

DOCUMENT = """\
====
Test
====

1. Description
==============

Text.
"""


# ----------------------------------------------------------------- a run --

def cmrr_lines(count):
    places = [f"{corner} sample {sample}" for corner in ("tt", "ss_hot") for sample in (1, 2)]
    return "".join(f"cmrr,{place},{70.0 + index},dB,layout\n" for index, place in enumerate(places[:count]))


def ac_codes_log(skip=None):
    lines = []
    for code, gain, bandwidth in CODES:
        if code != skip:
            lines.append(f"gain_db_code{code} = {gain:.6e}")
        lines.append(f"bw_khz_code{code} = {bandwidth:.6e}")
    return "\n".join(lines) + "\n"


def limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "cmrr"\nmin = 50.0\nsamples = 2\ncorners = ["tt", "ss_hot"]\n\n'
                    '[[spec]]\nname = "cmrr_stretch"\nmin = 80.0\nsamples = 2\ncorners = ["tt", "ss_hot"]\n')
    return path


def make_run(tmp_path, values=HEADER + cmrr_lines(4), log=None):
    run = tmp_path / "run"
    (run / "spec" / "ac_codes" / "tt").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "spec" / "ac_codes" / "tt" / "run.log").write_text(ac_codes_log() if log is None else log)
    doc = tmp_path / "datasheet.rst"
    doc.write_text(DOCUMENT)
    return run, doc


def build(tmp_path, run, doc):
    return datasheet.build(run, tmp_path / "out", doc, limits_file(tmp_path))


# -------------------------------------------------------------------- run --

def test_a_whole_run_writes_the_plots_and_the_page(tmp_path):
    run, doc = make_run(tmp_path)
    written = build(tmp_path, run, doc)
    assert set(written) == {"gain_codes.svg", "bode.svg", "cmrr_histogram.svg", "datasheet.html"}
    page = (tmp_path / "out" / "datasheet.html").read_text()
    assert "2. Plots" in page and 'src="bode.svg"' in page


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(StudyError, match="no run folder .*absent"):
        datasheet.read_values(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(StudyError, match="no values.csv in .*empty"):
        datasheet.read_values(tmp_path / "empty")


def test_main_names_a_missing_run(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "absent"), "--out", str(tmp_path / "out")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("values, message", [
    ("row,where\n", "values.csv: values.csv must open with the columns"),
    (HEADER + "cmrr,tt sample 1,seventy,dB,layout\n", "'seventy' is no number"),
    (HEADER + "cmrr,tt sample 1,70.0,dB\n", "line 2 has 4 fields"),
])
def test_a_garbled_values_table_fails_naming_the_file(tmp_path, values, message):
    run, doc = make_run(tmp_path, values=values)
    with pytest.raises(StudyError, match=message):
        build(tmp_path, run, doc)


def test_a_short_values_table_fails(tmp_path):
    run, doc = make_run(tmp_path, values=HEADER + cmrr_lines(3))
    with pytest.raises(StudyError, match="3 figures of cmrr, not the 4 samples"):
        build(tmp_path, run, doc)


def test_a_repeated_sample_fails():
    entries = [("tt sample 1", 70.0, "dB", "layout")] * 4
    with pytest.raises(StudyError, match="repeats a sample of cmrr"):
        datasheet.samples_of({"cmrr": entries}, CMRR_ROW)


def test_a_missing_figure_fails_naming_it(tmp_path):
    run, doc = make_run(tmp_path, log=ac_codes_log(skip=7))
    with pytest.raises(StudyError, match="ac_codes at tt: figure gain_db_code7 missing"):
        build(tmp_path, run, doc)


def test_a_missing_document_fails(tmp_path):
    run, doc = make_run(tmp_path)
    doc.unlink()
    with pytest.raises(StudyError, match="no datasheet at"):
        build(tmp_path, run, doc)


def test_a_document_with_a_warning_fails(tmp_path):
    run, doc = make_run(tmp_path)
    doc.write_text(DOCUMENT + "\n2. Part\n====\n\nText.\n")
    with pytest.raises(StudyError, match="does not render"):
        build(tmp_path, run, doc)


# ------------------------------------------------------------------ plots --

def polylines(drawing):
    ElementTree.fromstring(drawing)
    return [line.split() for line in re.findall(r'<polyline[^>]* points="([^"]*)"', drawing)]


def test_the_gain_polyline_holds_a_point_per_code():
    lines = polylines(datasheet.plot_codes(CODES))
    assert len(lines) == 2
    assert [len(line) for line in lines] == [len(datasheet.CODES)] * 2


def test_the_bode_plot_draws_a_curve_per_code_and_says_how():
    drawing = datasheet.plot_bode(CODES)
    assert len(polylines(drawing)) == len(datasheet.CODES)
    assert "single-pole curves" in drawing


@pytest.mark.parametrize("frequency, drop", [(1e3, 0.0), (1200e3, 3.0103)])
def test_the_single_pole_is_flat_at_1khz_and_3db_down_at_the_bandwidth(frequency, drop):
    assert datasheet.single_pole(20.0, 1200.0, frequency) == pytest.approx(20.0 - drop, abs=1e-3)


# -------------------------------------------------------------- histogram --

def test_the_histogram_counts_every_sample_once():
    values = [66.17, 70.0, 71.9, 72.0, 99.9, 130.46]
    low, counts = datasheet.histogram(values, 2.0)
    assert low == 66.0
    assert sum(counts) == len(values)
    assert counts[0] == 1 and counts[-1] == 1


@pytest.mark.parametrize("values", [[68.0, 68.0, 67.5], [67.5, 68.0, 68.0]])
def test_two_samples_on_a_bin_edge_count_in_the_bin_above(values):
    low, counts = datasheet.histogram(values, 2.0)
    assert low == 66.0
    assert counts == [1, 2]


def test_the_least_sample_on_an_edge_opens_the_first_bin():
    assert datasheet.histogram([66.0, 67.99], 2.0) == (66.0, [2])


def test_the_histogram_draws_a_bar_per_filled_bin():
    drawing = datasheet.plot_histogram([66.5, 67.0, 71.0], {"cmrr": 50.0, "cmrr_stretch": 80.0})
    ElementTree.fromstring(drawing)
    assert len(re.findall(r'<rect [^>]*fill="#1f4e79"', drawing)) == 2


def test_no_sample_fails():
    with pytest.raises(StudyError, match="no sample"):
        datasheet.histogram([], 2.0)
