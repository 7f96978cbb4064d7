# ---------------------------------------------------------------------------
# test_cmrr_study.py   run readers, worst sample, the K hand form and its check
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import re

import pytest

from potwell.analysis import cmrr_study, common

CASES  = pathlib.Path(__file__).parent / "cases" / "cmrr"
REPORT = CASES / "report_written_for_test.json"
DECK   = "* cmrr deck written for test_cmrr_study.py\n"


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


def run_folder(root, report=None, values=None):
    """A project root holding the deck, and a run folder of the cases with report.json or values.csv replaced."""
    (root / "benches").mkdir()
    (root / "benches" / "cmrr.sp").write_text(DECK)
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(REPORT.read_text() if report is None else report)
    (run / "spec" / "values.csv").write_text(values_text() if values is None else values)
    return run


def read(run, root):
    return cmrr_study.read_run(run, ["tt"], 40, root)


def changed(**items):
    """The report case with its cmrr/schematic item text or its inputs replaced."""
    report = json.loads(REPORT.read_text())
    if "text" in items:
        report["checks"]["spec"]["items"][1]["text"] = items["text"]
    if "inputs" in items:
        report["inputs"] = items["inputs"]
    return json.dumps(report)


# --------------------------------------------------------------- the run --

def test_the_run_gives_40_tt_samples_and_its_worst(tmp_path):
    values, worst = read(run_folder(tmp_path), tmp_path)
    assert len(values["tt"]) == 40
    assert worst == ("tt", 7)
    assert common.worst_sample(values["tt"]) == 7
    assert values["tt"][7] == pytest.approx(68.206522)


def test_a_missing_report_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(common.StudyError, match="report.json: run make signoff first"):
        read(run, tmp_path)


@pytest.mark.parametrize("text, message", [
    ('{"checks": {"spec"', "report.json is garbled"),
    ("[1, 2]", "no spec items or no inputs"),
    ('{"checks": {"spec": {"items": []}}, "inputs": {}}', "no item cmrr/schematic"),
])
def test_a_garbled_report_or_one_without_the_row_fails(tmp_path, text, message):
    with pytest.raises(common.StudyError, match=message):
        read(run_folder(tmp_path, report=text), tmp_path)


def test_a_report_item_without_samples_fails(tmp_path):
    text = "68.20652 dB (at least 50) at tt; 7 values from 68.207 to 124.98"
    with pytest.raises(common.StudyError, match="names no worst sample"):
        read(run_folder(tmp_path, report=changed(text=text)), tmp_path)


@pytest.mark.parametrize("text", [
    "68.20652 dB (at least 50) at tt sample 7; 280 values from 68.207 to 124.98",
    "69.12739 dB (at least 50) at tt sample 2; 40 values from 69.127 to 124.98",
])
def test_a_report_of_another_run_fails(tmp_path, text):
    with pytest.raises(common.StudyError, match="not one run"):
        read(run_folder(tmp_path, report=changed(text=text)), tmp_path)


def test_a_report_of_another_deck_fails(tmp_path):
    report = changed(inputs={"benches/cmrr.sp": "0" * 64})
    with pytest.raises(common.StudyError, match="made from another benches/cmrr.sp"):
        read(run_folder(tmp_path, report=report), tmp_path)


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
