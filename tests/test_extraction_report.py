# ---------------------------------------------------------------------------
# test_extraction_report.py   the C-only configuration, moves and causes
# ---------------------------------------------------------------------------

import pytest

from potwell.analysis import extraction_report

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
