# ---------------------------------------------------------------------------
# test_extraction_report.py   the C-only configuration, moves and causes
# ---------------------------------------------------------------------------

import pytest

from potwell.analysis import cmrr_study, extraction_report

StudyError = extraction_report.StudyError


def test_c_only_takes_out_the_one_parasitics_line():
    text = 'name = "ccia"\nparasitics = "rc"\n[spice]\n'
    assert "parasitics" not in extraction_report.c_only(text)
    assert 'name = "ccia"' in extraction_report.c_only(text)


@pytest.mark.parametrize("text", ['name = "ccia"\n', 'parasitics = "rc"\nparasitics = "c"\n'])
def test_c_only_refuses_none_or_two_lines(text):
    with pytest.raises(StudyError, match="one parasitics line"):
        extraction_report.c_only(text)


def test_move_is_relative_and_skips_figures_near_zero():
    assert extraction_report.move(10.0, 11.1, 0.0) == pytest.approx(0.11)
    assert extraction_report.move(10.0, 8.9, 0.0) == pytest.approx(-0.11)
    assert extraction_report.move(0.01, -0.02, 0.05) is None
    with pytest.raises(StudyError):
        extraction_report.move(0.0, 0.2, 0.05)


def test_cause_names_c_or_r_in_either_order():
    # C alone makes the whole move
    assert extraction_report.cause(10.0, 9.0, 9.0, 0.0) == "C"
    # R alone makes it
    assert extraction_report.cause(10.0, 10.0, 9.0, 0.0) == "R"
    # C makes just under half: R
    assert extraction_report.cause(10.0, 10.49, 11.0, 0.0) == "R"
    # C makes just over half: C
    assert extraction_report.cause(10.0, 10.51, 11.0, 0.0) == "C"
    assert extraction_report.cause(0.01, 0.02, 0.03, 0.05) == "none"


def corners_of(value):
    return {corner: {name: value for names in extraction_report.BENCHES.values() for name in names}
            for corner in extraction_report.CORNERS}


def worst(schematic, extracted):
    found = {}
    for corner in extraction_report.CORNERS:
        found[("schematic", corner)] = (3, schematic)
        found[("layout", corner)] = (7, extracted)
    return found


@pytest.mark.parametrize("extracted, flagged", [(54.8, True), (55.0, False), (66.1, True), (65.9, False)])
def test_cmrr_worst_sample_move_just_either_side_of_ten_percent(extracted, flagged):
    found = {(bench, view): corners_of(1.0) for bench in extraction_report.BENCHES for view in ("schematic", "c", "rc")}
    text, lines = extraction_report.report(found, worst(61.0 if extracted < 60 else 60.0, extracted))
    assert bool([line for line in lines if line.startswith("cmrr worst sample")]) is flagged
    assert "## cmrr, worst sample" in text


def test_cmrr_values_are_read_by_netlist():
    text = ("row,where,value,unit,netlist\n"
            + "".join(f"cmrr,{corner} sample {n},{60 + n},dB,layout\n" for corner in ("tt", "ss_hot") for n in (1, 2))
            + "".join(f"cmrr,{corner} sample {n},{90 + n},dB,schematic\n" for corner in ("tt", "ss_hot") for n in (1, 2)))
    layout = cmrr_study.read_values(text, ["tt", "ss_hot"], 2, netlist="layout")
    schematic = cmrr_study.read_values(text, ["tt", "ss_hot"], 2)
    assert layout["tt"] == {1: 61.0, 2: 62.0} and schematic["ss_hot"] == {1: 91.0, 2: 92.0}
    with pytest.raises(cmrr_study.StudyError, match="holds 0 samples"):
        cmrr_study.read_values(text, ["tt", "ss_hot"], 2, netlist="extracted")


def test_signoff_run_must_hold_the_bench(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    assert extraction_report.signoff_run("ac", run=tmp_path) == extraction_report.ROOT / tmp_path
    with pytest.raises(StudyError, match="no startup runs"):
        extraction_report.signoff_run("startup", run=tmp_path)
