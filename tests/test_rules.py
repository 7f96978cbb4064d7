# ---------------------------------------------------------------------------
# test_rules.py   LU.b and wide-metal spacing
# ---------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

from cases import rules_cases as cases
from potwell.checks import rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOL  = 0.0015   # um, one grid step and rounding


def figures(tmp_path, shapes, **options):
    path = cases.write(tmp_path / "case.gds", "case", shapes, **options)
    return {figure.rule: figure for figure in rules.check_cell(path, "case")}


def figure(tmp_path, shapes, rule):
    return figures(tmp_path, shapes)[rule]


# -------------------------------------------------------------------- LU.b --

@pytest.mark.parametrize("reach, passed", [(19.99, True), (20.01, False)])
def test_lu_b_just_inside_and_just_beyond(tmp_path, reach, passed):
    result = figure(tmp_path, [cases.nplus_right(reach)], "LU.b")
    assert result.passed is passed
    assert result.value == pytest.approx(reach, abs=TOL)


def test_lu_b_corner_is_measured_euclidean(tmp_path):
    # far corner 14.2 um right of and above the tie's corner: 14.2 * sqrt(2) = 20.082 um,
    # which a square sizing would read as 14.2 um
    result = figure(tmp_path, [cases.nplus_diagonal(14.2, 14.2)], "LU.b")
    assert result.value == pytest.approx(20.082, abs=TOL)
    assert result.passed is False
    assert result.where == pytest.approx((16.2, 16.2), abs=0.01)


def test_lu_b_corner_just_inside(tmp_path):
    # hypot(14.1, 14.1) = 19.940 um
    result = figure(tmp_path, [cases.nplus_diagonal(14.1, 14.1)], "LU.b")
    assert result.value == pytest.approx(math.hypot(14.1, 14.1), abs=TOL)
    assert result.passed is True


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_reports_the_farther_of_two_areas_in_either_order(tmp_path, order):
    near = cases.nplus_right(12.0)
    far = ("Activ", cases.TIE[0] - 18.0, 0.5, cases.TIE[0] - 2.0, 1.5)
    shapes = [near, far] if order == 0 else [far, near]
    result = figure(tmp_path, shapes, "LU.b")
    assert result.value == pytest.approx(18.0, abs=TOL)
    assert result.where[0] == pytest.approx(-18.0, abs=0.01)
    assert result.passed is True


def test_lu_b_ignores_n_plus_inside_an_n_well(tmp_path):
    shapes = [cases.nplus_right(10.0), cases.nplus_right(30.0, 3.0, 4.0), ("NWell", 10.0, 2.5, 35.0, 5.0)]
    result = figure(tmp_path, shapes, "LU.b")
    assert result.value == pytest.approx(10.0, abs=TOL)


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    shapes = [cases.nplus_right(25.0), ("tie", 27.5, 0.0, 29.5, 2.0)]
    result = figure(tmp_path, shapes, "LU.b")
    assert result.value == pytest.approx(25.0, abs=TOL)
    assert result.passed is False


def test_lu_b_without_n_plus_passes_and_says_so(tmp_path):
    result = figure(tmp_path, [("tie", 50.0, 0.0, 52.0, 2.0)], "LU.b")
    assert result.passed is True
    assert result.value is None
    assert result.text == "no N+ area outside an n-well"


def test_lu_b_without_tie_fails(tmp_path):
    shapes = [cases.nplus_right(5.0), ("Metal1", 0.0, 0.0, 0.2, 0.2)]
    result = figures(tmp_path, shapes, with_tie=False)["LU.b"]
    assert result.passed is False
    assert "no substrate tie" in result.text


# ------------------------------------------------------------------ Metal1 --

@pytest.mark.parametrize("space, passed", [(0.21, False), (0.23, True)])
def test_m1_e_spacing_just_under_and_over(tmp_path, space, passed):
    result = figure(tmp_path, cases.wide_pair("Metal1", 0.31, space, 2.0), "M1.e")
    assert result.passed is passed
    assert result.value == pytest.approx(space, abs=TOL)


def test_m1_e_line_of_0_29_um_is_not_wide(tmp_path):
    result = figure(tmp_path, cases.wide_pair("Metal1", 0.29, 0.21, 2.0), "M1.e")
    assert result.passed is True
    assert result.text == "no Metal1 line wider than 0.3 um"


@pytest.mark.parametrize("run, passed", [(0.9, False), (1.1, False), (0.2, False)])
def test_m1_e_holds_at_every_run(tmp_path, run, passed):
    assert figure(tmp_path, cases.wide_pair("Metal1", 0.31, 0.21, run), "M1.e").passed is passed


# -------------------------------------------------------------- Metal2..5 --

@pytest.mark.parametrize("space, passed", [(0.23, False), (0.25, True)])
def test_m2_e_spacing_just_under_and_over(tmp_path, space, passed):
    result = figure(tmp_path, cases.wide_pair("Metal2", 0.40, space, 1.1), "M2.e")
    assert result.passed is passed
    assert result.value == pytest.approx(space, abs=TOL)
    assert result.extra == pytest.approx(1.1, abs=TOL)


def test_m2_e_reports_where_by_hand(tmp_path):
    # wide line 5.1 um from x = 100, so the gap's centre is at (102.55, 0.115)
    result = figure(tmp_path, cases.wide_pair("Metal2", 0.40, 0.23, 1.1), "M2.e")
    assert result.where == pytest.approx((102.55, 0.115), abs=TOL)
    assert "smallest spacing 0.230 um" in result.text


@pytest.mark.parametrize("run, passed", [(0.9, True), (1.1, False)])
def test_m2_e_parallel_run_just_under_and_over(tmp_path, run, passed):
    assert figure(tmp_path, cases.wide_pair("Metal2", 0.40, 0.23, run), "M2.e").passed is passed


@pytest.mark.parametrize("width, passed", [(0.38, True), (0.40, False)])
def test_m2_e_width_just_under_and_over(tmp_path, width, passed):
    assert figure(tmp_path, cases.wide_pair("Metal2", width, 0.23, 1.1), "M2.e").passed is passed


@pytest.mark.parametrize("layer, rule", [("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
def test_mn_e_holds_on_every_middle_metal(tmp_path, layer, rule):
    result = figure(tmp_path, cases.wide_pair(layer, 0.40, 0.23, 1.1), rule)
    assert result.passed is False
    assert result.value == pytest.approx(0.23, abs=TOL)


@pytest.mark.parametrize("order", [0, 1])
def test_two_spacings_report_the_smaller_in_either_order(tmp_path, order):
    upper = ("Metal2", 101.0, 0.22, 104.0, 0.42)
    lower = ("Metal2", 101.0, -0.40 - 0.23 - 0.20, 104.0, -0.40 - 0.23)
    wide = ("Metal2", 100.0, -0.40, 105.0, 0.0)
    shapes = [wide, upper, lower] if order == 0 else [wide, lower, upper]
    result = figure(tmp_path, shapes, "M2.e")
    assert result.value == pytest.approx(0.22, abs=TOL)
    assert result.where[1] == pytest.approx(0.11, abs=TOL)
    assert "2 gaps under the limit" in result.text


def test_notch_inside_one_wide_polygon_counts(tmp_path):
    arms = [("Metal2", 100.0, 0.0, 100.4, 3.0), ("Metal2", 100.63, 0.0, 101.03, 3.0), ("Metal2", 100.0, 0.0, 101.03, 0.4)]
    result = figure(tmp_path, arms, "M2.e")
    assert result.passed is False
    assert result.value == pytest.approx(0.23, abs=TOL)


def test_lone_wide_line_reports_no_spacing(tmp_path):
    result = figure(tmp_path, [("Metal2", 100.0, 0.0, 105.0, 0.4)], "M2.e")
    assert result.passed is True
    assert result.text == "no spacing under 1.24 um beside Metal2 wider than 0.39 um over a run above 1 um"


# -------------------------------------------------------------- 0.6 um tier --

@pytest.mark.parametrize("space, passed", [(0.59, False), (0.61, True)])
def test_m3_f_spacing_just_under_and_over(tmp_path, space, passed):
    shapes = cases.wide_pair("Metal3", 10.1, space, 10.1, other=0.3)
    result = figures(tmp_path, shapes)
    assert result["M3.f"].passed is passed
    assert result["M3.f"].value == pytest.approx(space, abs=TOL)
    assert result["M3.e"].passed is True


@pytest.mark.parametrize("width, run", [(9.9, 10.1), (10.1, 9.9)])
def test_m3_f_needs_both_width_and_run_past_10_um(tmp_path, width, run):
    result = figure(tmp_path, cases.wide_pair("Metal3", width, 0.59, run, other=0.3), "M3.f")
    assert result.passed is True


def test_m1_f_holds_on_metal1(tmp_path):
    result = figure(tmp_path, cases.wide_pair("Metal1", 10.1, 0.59, 10.1, other=0.3), "M1.f")
    assert result.passed is False


# ------------------------------------------------------------ TopMetal2 --

@pytest.mark.parametrize("space, passed", [(4.99, False), (5.01, True)])
def test_tm2_br_spacing_just_under_and_over(tmp_path, space, passed):
    result = figure(tmp_path, cases.wide_pair("TopMetal2", 5.1, space, 50.1), "TM2.bR")
    assert result.passed is passed
    assert result.value == pytest.approx(space, abs=TOL)


@pytest.mark.parametrize("width, run", [(4.9, 50.1), (5.1, 49.9)])
def test_tm2_br_needs_both_width_and_run(tmp_path, width, run):
    assert figure(tmp_path, cases.wide_pair("TopMetal2", width, 4.99, run), "TM2.bR").passed is True


# ---------------------------------------------------------- broken inputs --

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no layout"):
        rules.check_cell(tmp_path / "case.gds", "case")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "case.gds").write_bytes(b"\x00\x06\x00\x02garbled, not a stream file" * 4)
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.check_cell(tmp_path / "case.gds", "case")


def test_missing_top_cell_fails(tmp_path):
    path = cases.write(tmp_path / "case.gds", "other", [])
    with pytest.raises(rules.RuleError, match="holds no cell case"):
        rules.check_cell(path, "case")


def test_cell_without_activ_fails(tmp_path):
    path = cases.write(tmp_path / "case.gds", "case", [("Metal1", 0.0, 0.0, 1.0, 1.0)], with_tie=False)
    with pytest.raises(rules.RuleError, match="holds no Activ"):
        rules.check_cell(path, "case")


# --------------------------------------------------------------------- cli --

def test_cli_passes_a_clean_cell(tmp_path, capsys):
    cases.write(tmp_path / "case.gds", "case", [cases.nplus_right(10.0)])
    assert rules.main(["--gds", str(tmp_path), "--cells", "case"]) == 0
    out = capsys.readouterr().out
    assert "case: LU.b pass, largest distance from N+ to a substrate tie 10.000 um" in out
    assert len(out.splitlines()) == 1 + len(rules.SPACING)


@pytest.mark.parametrize("draw, text", [
    (None,                                                       "case: no layout"),
    (lambda path: path.write_bytes(b"junk"),                     "case: cannot read"),
    (lambda path: cases.write(path, "x", []),                    "holds no cell case"),
    (lambda path: cases.write(path, "case", [cases.nplus_right(20.01)]), "LU.b: case: largest distance from N+ to a substrate tie 20.010 um"),
])
def test_cli_fails_with_a_clear_line(tmp_path, capsys, draw, text):
    if draw:
        draw(tmp_path / "case.gds")
    assert rules.main(["--gds", str(tmp_path), "--cells", "case"]) == 1
    assert text in capsys.readouterr().out


def test_cli_fails_on_a_garbled_sizing_file(tmp_path, capsys):
    (tmp_path / "sizing.toml").write_text("[[cell]\n")
    assert rules.main(["--gds", str(tmp_path), "--sizing", str(tmp_path / "sizing.toml")]) == 1
    assert "rules: the sizing file" in capsys.readouterr().out


def test_module_exits_1_on_a_narrow_gap(tmp_path):
    cases.write(tmp_path / "case.gds", "case", cases.wide_pair("Metal2", 0.40, 0.23, 1.1))
    done = subprocess.run([sys.executable, "-m", "potwell.checks.rules", "--gds", str(tmp_path), "--cells", "case"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "M2.e: case: smallest spacing 0.230 um beside Metal2 wider than 0.39 um" in done.stdout
