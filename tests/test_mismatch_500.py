# ---------------------------------------------------------------------------
# test_mismatch_500.py   run folder reading, figures and report of the study
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import shutil
import subprocess

import numpy
import pytest

from potwell.analysis import mismatch_500, signoff_sim
from potwell.analysis.common import StudyError

CASE = pathlib.Path(__file__).parent / "cases" / "mismatch_500" / "run_3"

# seconds of each kind of run in the case
SECONDS = {"ac": 3.0, "cmrr": 2.0, "codes": 40.0, "extraction": 10.0}
START   = 1.7e9


def run_folder(tmp_path):
    """A copy of the three-sample case with every run's file times set."""
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    for command in run.rglob("*.log.cmd"):
        parts = command.relative_to(run).parts
        kind  = parts[1] if parts[0] == "spec" else "extraction"
        os.utime(command, (START, START))
        os.utime(command.with_suffix(""), (START + SECONDS[kind], START + SECONDS[kind]))
    return run


def values_path(run):
    return run / "spec" / "values.csv"


def read(run, samples=3):
    return mismatch_500.read_run(run, samples, mismatch_500.study_rows())


def row(name):
    return next(entry for entry in mismatch_500.study_rows() if entry["name"] == name)


# -------------------------------------------------------------------- rows --

def test_the_rows_are_those_with_samples_of_the_three_benches():
    names = [entry["name"] for entry in mismatch_500.study_rows()]
    assert names == ["gain_mid_mismatch", "bandwidth_mid_mismatch", "cmrr", "gain_monotonic_mismatch",
                     "gain_span_mismatch", "cmrr_stretch"]


def test_a_bench_without_a_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_1k_db"\nmin = 50.0\nsamples = 40\n')
    with pytest.raises(StudyError, match="no row with samples holds a figure of the ac bench"):
        mismatch_500.study_rows([limits])


# --------------------------------------------------------------- the run --

def test_the_case_gives_every_row_its_three_samples(tmp_path):
    found, netlist, _ = read(run_folder(tmp_path))
    assert netlist == "layout"
    assert found["gain_mid_mismatch"] == {1: 19.5, 2: 23.002, 3: 16.999}
    assert found["cmrr"] == found["cmrr_stretch"]


def test_the_budget_sums_each_runs_time(tmp_path):
    _, _, budget = read(run_folder(tmp_path))
    assert budget == {"cmrr": (3, 6.0), "ac": (4, 12.0), "codes": (4, 160.0), "extraction and LVS": (2, 20.0)}


def test_a_missing_folder_or_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no run folder"):
        read(tmp_path / "none")
    run = run_folder(tmp_path)
    values_path(run).unlink()
    with pytest.raises(StudyError, match="the run has not finished"):
        read(run)


def test_a_short_run_fails(tmp_path):
    with pytest.raises(StudyError, match="cmrr: 3 sample runs, not 1 to 4; missing \\[4\\]"):
        read(run_folder(tmp_path), samples=4)


def test_a_run_beyond_the_samples_asked_fails(tmp_path):
    with pytest.raises(StudyError, match="beyond 2: \\[3\\]"):
        read(run_folder(tmp_path), samples=2)


def test_a_missing_sample_folder_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.rmtree(run / "spec" / "codes" / "tt_sample_2")
    with pytest.raises(StudyError, match="codes: 2 sample runs, not 1 to 3; missing \\[2\\]"):
        read(run)


def test_a_failed_sample_fails(tmp_path):
    # a failed run keeps its folder and log but leaves its figures out of values.csv
    run  = run_folder(tmp_path)
    text = values_path(run).read_text()
    values_path(run).write_text("".join(line for line in text.splitlines(keepends=True)
                                        if not line.startswith("cmrr,tt sample 2,")))
    with pytest.raises(StudyError, match="holds 2 samples of row cmrr, not 1 to 3; missing \\[2\\]"):
        read(run)


@pytest.mark.parametrize("name", ["run.log", "run.log.cmd"])
def test_a_missing_run_log_fails(tmp_path, name):
    run = run_folder(tmp_path)
    (run / "spec" / "ac" / "tt_sample_3" / name).unlink()
    with pytest.raises(StudyError, match=f"ac tt_sample_3: no {name}"):
        read(run)


def test_a_missing_extraction_log_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "cells" / "ccia" / "netgen.log").unlink()
    with pytest.raises(StudyError, match="has no netgen.log beside it"):
        read(run)


def test_a_log_older_than_its_command_fails(tmp_path):
    run = run_folder(tmp_path)
    os.utime(run / "spec" / "ac" / "tt" / "run.log", (START - 1, START - 1))
    with pytest.raises(StudyError, match="last written before its command file"):
        read(run)


def test_a_run_of_another_corner_or_bench_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.copytree(run / "spec" / "ac" / "tt", run / "spec" / "ac" / "ss_hot")
    with pytest.raises(StudyError, match="ss_hot is not a tt run of this study"):
        read(run)
    shutil.rmtree(run / "spec" / "ac" / "ss_hot")
    shutil.copytree(run / "spec" / "ac", run / "spec" / "psrr")
    with pytest.raises(StudyError, match="psrr is not a bench of this study"):
        read(run)


@pytest.mark.parametrize("old, new, message", [
    ("cmrr,tt sample 3,102.8,dB,layout", "cmrr,tt sample 3,102.8,dB", "line 12 has 4 fields"),
    ("cmrr,tt sample 3,102.8,", "cmrr,tt sample 3,1o2.8,", "'1o2.8' is no number"),
    ("cmrr,tt sample 3,102.8,", "cmrr,tt sample 3,nan,", "tt sample 3 is not finite"),
    ("row,where,value,unit,netlist", "row,where,value", "must open with the columns"),
    ("cmrr,tt sample 3,102.8,dB,layout", "cmrr,tt sample 2,102.8,dB,layout", "tt sample 2 is given twice"),
    ("cmrr,tt sample 3,102.8,dB,layout", "cmrr,tt sample 3,102.8,dB,schematic", "more than one netlist"),
    ("cmrr,tt sample 3,102.8,dB", "cmrr,tt sample 3,102.8,kHz", "gives row cmrr in dB, kHz"),
    ("cmrr_stretch,tt sample 3,102.8,", "cmrr_stretch,tt sample 3,102.9,", "rows cmrr and cmrr_stretch"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    run  = run_folder(tmp_path)
    text = values_path(run).read_text()
    assert old in text
    values_path(run).write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        read(run)


def test_values_without_the_rows_fail(tmp_path):
    run = run_folder(tmp_path)
    values_path(run).write_text("row,where,value,unit,netlist\ngain_mid,tt,19.97,dB,layout\n")
    with pytest.raises(StudyError, match="values.csv holds none of the rows"):
        read(run)


# ----------------------------------------------------------------- figures --

def test_mean_and_deviation_by_hand():
    # 19, 20 and 21.5 dB: mean 60.5 / 3, squared deviations summing to 19/6 over N - 1 = 2
    found = mismatch_500.summary(row("gain_span_mismatch"), {1: 19.0, 2: 20.0, 3: 21.5})
    assert found["mean"] == pytest.approx(60.5 / 3, rel=1e-12)
    assert found["std"] == pytest.approx(math.sqrt(19 / 12), rel=1e-12)
    assert found["std"] == pytest.approx(numpy.std([19.0, 20.0, 21.5], ddof=1), rel=1e-12)
    assert found["worst"] == 1 and found["under"] == 0 and found["over"] is None


@pytest.mark.parametrize("values, worst", [({1: 600.0, 2: 550.0}, 2), ({1: 550.0, 2: 600.0}, 1)])
def test_a_min_row_takes_the_least_in_either_order(values, worst):
    assert mismatch_500.summary(row("bandwidth_mid_mismatch"), values)["worst"] == worst


@pytest.mark.parametrize("values, worst", [({1: 17.3, 2: 22.8}, 2), ({1: 22.8, 2: 17.3}, 1)])
def test_a_row_with_both_limits_takes_the_least_margin_in_either_order(values, worst):
    assert mismatch_500.summary(row("gain_mid_mismatch"), values)["worst"] == worst


def test_figures_just_past_either_limit_miss_and_at_the_limit_meet():
    found = mismatch_500.summary(row("gain_mid_mismatch"), {1: 17.0, 2: 23.0, 3: 16.999, 4: 23.001})
    assert (found["under"], found["over"], found["misses"]) == (1, 1, [3, 4])
    found = mismatch_500.summary(row("cmrr"), {1: 50.0, 2: 49.999})
    assert (found["under"], found["over"], found["misses"]) == (1, None, [2])


def test_the_case_report_lists_every_miss_and_the_budget(tmp_path, capsys):
    run, out = run_folder(tmp_path), tmp_path / "out"
    assert mismatch_500.main(["--run", str(run), "--samples", "3", "--out", str(out)]) == 0
    said = capsys.readouterr().out
    assert "13 runs, 198 one-core seconds" in said
    assert "cmrr_stretch (stretch): worst 49.99 dB at sample 2, 2 of 3 samples miss it" in said

    text = (out / "report.md").read_text()
    assert "| gain_mid_mismatch | ac.gain_mid_db | 17 dB to 23 dB | 2 | 23.002 dB |" in text
    for line in ("| gain_mid_mismatch | 17 dB to 23 dB | 2 | 23.002 dB |",
                 "| gain_mid_mismatch | 17 dB to 23 dB | 3 | 16.999 dB |",
                 "| bandwidth_mid_mismatch | at least 500 kHz | 2 | 499.9 kHz |",
                 "| cmrr | at least 50 dB | 2 | 49.99 dB |",
                 "| cmrr_stretch (stretch) | at least 80 dB | 1 | 79.99 dB |",
                 "| gain_monotonic_mismatch | at least 0.01 dB | 3 | 0.0099 dB |", "| all | 13 | 198 |"):
        assert line in text
    assert "gain_span_mismatch | at least 8 dB | 1" not in text
    assert "gain_span_mismatch\n     - at least 8 dB\n     - 19 dB (sample 1)" in (out / "table.rst").read_text()


def test_a_failing_run_writes_no_report(tmp_path, capsys):
    out = tmp_path / "out"
    assert mismatch_500.main(["--run", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "mismatch_500: no run folder" in capsys.readouterr().err
    assert not (out / "report.md").exists()


@pytest.mark.parametrize("values, worst", [({1: 59.0, 2: 61.0}, 2), ({1: 61.0, 2: 59.0}, 1)])
def test_a_max_row_takes_the_greatest_in_either_order(values, worst):
    assert mismatch_500.summary({"name": "supply", "max": 60.0}, values)["worst"] == worst


# -------------------------------------------------------------- simulating --

def test_the_run_asks_signoff_for_the_three_benches_extracted(tmp_path, monkeypatch):
    asked = []

    def answer(command, **options):
        asked.append(command)
        return subprocess.CompletedProcess(command, 1, "row cmrr_stretch, missed\n", "")

    monkeypatch.setattr(signoff_sim.shutil, "which", lambda name: "/usr/bin/signoff")
    monkeypatch.setattr(signoff_sim.subprocess, "run", answer)
    folder, command, _ = mismatch_500.simulate(tmp_path, 500, 2)
    assert asked == [["signoff", "sim", "signoff/ccia.toml", "cmrr", "ac", "codes", "--corner", "tt", "--samples",
                      "500", "-j", "2", "--out", str(tmp_path / "run")]]
    assert command.endswith(f"-j 2 --out {tmp_path / 'run'}") and folder == tmp_path / "run"
    assert (tmp_path / "signoff.log").read_text() == "row cmrr_stretch, missed\n"
