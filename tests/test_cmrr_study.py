# ---------------------------------------------------------------------------
# test_cmrr_study.py   run readers, worst sample, the K hand form and its check
# ---------------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from potwell.analysis import cmrr_study, common

CASES  = pathlib.Path(__file__).parent / "cases" / "cmrr"


def values_text():
    return (CASES / "values_tt.csv").read_text()


def probe():
    return common.read_figures((CASES / "probe_tt_7.txt").read_text(), cmrr_study.probe_names())


def ideal(**changes):
    """Figures of two like conveyors with every gm at 10 µS and no gds or gmb."""
    figures = {"cmrr_1k_db": 100.0, "acm_re": 1e-5, "adm_re": 10.0}
    for conveyor in cmrr_study.CONVEYORS:
        for device in cmrr_study.DEVICES:
            figures[f"{conveyor}_{device}_gm"]  = 10e-6
            figures[f"{conveyor}_{device}_gds"] = 0.0
            figures[f"{conveyor}_{device}_gmb"] = 0.0
    figures.update(changes)
    return figures


def run_folder(root, values=None):
    """A signoff sim run folder of the cmrr bench holding the values case or values replaced."""
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values_text() if values is None else values)
    return run


def read(run):
    return cmrr_study.read_run(run, ["tt"], 40)


# --------------------------------------------------------------- the run --

def test_the_run_gives_40_tt_samples_and_its_worst(tmp_path):
    values, worst = read(run_folder(tmp_path))
    assert len(values["tt"]) == 40
    assert worst == ("tt", 7)
    assert common.worst_sample(values["tt"]) == 7
    assert values["tt"][7] == pytest.approx(68.206522)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(common.StudyError, match="values.csv: run make extraction first"):
        read(tmp_path / "none")


def test_the_worst_over_two_corners_in_either_order(tmp_path):
    rows = "row,where,value,unit,netlist\n"
    for first, second in (("tt", "ss_hot"), ("ss_hot", "tt")):
        text = rows + "".join(f"cmrr,{corner} sample {sample},{value},dB,schematic\n"
                              for corner in (first, second) for sample, value in ((1, 80.0), (2, 90.0)))
        text = text.replace("ss_hot sample 1,80.0", "ss_hot sample 1,70.0")
        folder = tmp_path / f"{first}_{second}"
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(text)
        assert cmrr_study.read_run(folder, ["tt", "ss_hot"], 2)[1] == ("ss_hot", 1)


# ---------------------------------------------------------------- values --

def test_values_missing_a_sample_fail():
    lines = [line for line in values_text().splitlines() if not line.startswith("cmrr,tt sample 12,")]
    with pytest.raises(common.StudyError, match="missing \\[12\\]"):
        cmrr_study.read_values("\n".join(lines), ["tt"], 40)


def test_values_with_a_sample_twice_fail():
    text = values_text() + "cmrr,tt sample 3,90.0,dB,schematic\n"
    with pytest.raises(common.StudyError, match="tt sample 3 is given twice"):
        cmrr_study.read_values(text, ["tt"], 40)


def test_values_with_a_garbled_number_fail():
    text = values_text().replace("cmrr,tt sample 5,", "cmrr,tt sample 5,8x", 1)
    with pytest.raises(common.StudyError, match="tt sample 5 has no number"):
        cmrr_study.read_values(text, ["tt"], 40)


def test_values_of_another_corner_or_none_fail():
    with pytest.raises(common.StudyError, match="not a sample of ss_hot"):
        cmrr_study.read_values(values_text(), ["ss_hot"], 40)
    with pytest.raises(common.StudyError, match="ss_hot holds 0 samples"):
        cmrr_study.read_values(values_text().replace("cmrr,tt", "gain_mid,tt"), ["ss_hot"], 40)


def test_values_without_a_header_fail():
    with pytest.raises(common.StudyError, match="no header"):
        cmrr_study.read_values("\n".join(values_text().splitlines()[1:]), ["tt"], 40)
    with pytest.raises(common.StudyError, match="no header"):
        cmrr_study.read_values("", ["tt"], 40)


def test_worst_picks_the_least_in_both_orders():
    assert common.worst_sample({1: 70.0, 2: 60.0}) == 2
    assert common.worst_sample({1: 60.0, 2: 70.0}) == 1
    with pytest.raises(common.StudyError):
        common.worst_sample({})


def test_a_sample_just_under_the_floor_is_counted():
    assert common.row_bound("cmrr", "min") == 50.0
    assert cmrr_study.under({3: 49.99, 1: 50.0}, 50.0) == 1


def test_probe_figures_missing_or_garbled_fail():
    text = (CASES / "probe_tt_7.txt").read_text()
    with pytest.raises(common.StudyError, match="figure c2_m6_gm missing"):
        common.read_figures(text.replace("c2_m6_gm =", "c2_m6_gx ="), cmrr_study.probe_names())
    with pytest.raises(common.StudyError, match="c1_m2_gds is not finite"):
        common.read_figures(re.sub(r"c1_m2_gds = \S+", "c1_m2_gds = nan", text), cmrr_study.probe_names())
    with pytest.raises(common.StudyError, match="c1_m2_gds is not a number"):
        common.read_figures(re.sub(r"c1_m2_gds = \S+", "c1_m2_gds = 3.1.2e-7", text), cmrr_study.probe_names())


# -------------------------------------------------------------------- hand --

def test_k_is_one_for_an_ideal_conveyor():
    assert cmrr_study.k_factor(ideal(), "c1") == pytest.approx(1.0, abs=1e-12)


def test_k_with_a_finite_source_resistance_matches_the_hand_calculation():
    # vA = G / (G + g) and vX = (vA + 1) / 2, so K = 1 - g / (2 (G + g)) = 0.95 at g = G / 9
    figures = ideal(c1_msrc_gds=10e-6 / 9)
    assert cmrr_study.k_factor(figures, "c1") == pytest.approx(0.95, rel=1e-9)


def test_hand_cmrr_and_its_sense():
    db, sign = cmrr_study.hand_cmrr(1.0, 0.999)
    assert db == pytest.approx(20 * math.log10(999.5))
    assert sign == 1.0
    assert cmrr_study.hand_cmrr(0.999, 1.0)[1] == -1.0
    with pytest.raises(common.StudyError):
        cmrr_study.hand_cmrr(1.0, 1.0)


def test_hand_form_at_the_worst_tt_sample_is_within_6_db():
    check = cmrr_study.hand_check(probe(), 68.206519)
    assert check["passed"]
    assert check["hand_db"] == pytest.approx(66.9, abs=0.1)


def test_hand_check_fails_past_6_db_or_on_a_swapped_sense():
    assert not cmrr_study.hand_check(probe(), 66.9 + 6.1)["passed"]
    assert not cmrr_study.hand_check(probe(), 66.9 - 6.1)["passed"]
    swapped = dict(probe(), acm_re=-probe()["acm_re"])
    assert not cmrr_study.hand_check(swapped, 68.206519)["passed"]
