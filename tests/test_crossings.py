# ---------------------------------------------------------------------------
# test_crossings.py   options, rows, judging and the res and cap check
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil

import pytest

from potwell import tables
from potwell.analysis import common, crossings, rows_table
from potwell.analysis.common import LIMITS, ROOT, StudyError

CASES  = pathlib.Path(__file__).parent / "cases" / "crossings"
VALUES = rows_table.read_values((CASES / "values.csv").read_text())
KNOWN  = common.corners(LIMITS)

IREF  = {"name": "reference_iref", "bench": "reference", "figure": "iref_ua", "min": 0.5, "max": 1.6, "unit": "uA",
         "kind": "own", "samples": 0, "at": {}}
DOWN  = {"name": "shutdown_current", "bench": "shutdown", "figure": "idd_pd_ua", "min": None, "max": 1.0,
         "unit": "uA", "kind": "binding", "samples": 0, "at": {"temp": 27}}
CMRR  = {"name": "cmrr", "bench": "cmrr", "figure": "cmrr_1k_db", "min": 50.0, "max": None, "unit": "dB",
         "kind": "binding", "samples": 2, "at": {}}
WIDE  = dict(CMRR, name="cmrr_stretch", min=80.0, kind="stretch")


# ----------------------------------------------------------------- options --

def test_the_default_corners_and_supplies_pass():
    assert crossings.check_corners(crossings.CORNERS, KNOWN) == crossings.CORNERS
    assert crossings.check_supplies(crossings.SUPPLIES) == crossings.SUPPLIES


def test_a_corner_outside_the_specification_fails_naming_it():
    with pytest.raises(StudyError, match="corner nokit is not a corner of the specification"):
        crossings.check_corners(("tt", "nokit"), KNOWN)
    with pytest.raises(StudyError, match="a corner repeats"):
        crossings.check_corners(("tt", "tt"), KNOWN)


@pytest.mark.parametrize("supply", ["2.99", "3.61"])
def test_a_supply_just_past_either_end_fails_naming_it(supply):
    with pytest.raises(StudyError, match=f"supply {supply} V lies outside the studied 3.0 V to 3.6 V"):
        crossings.check_supplies(("3.3", supply))


@pytest.mark.parametrize("text, message", [("3.O", "'3.O' is not a number"), ("nan", "nan V lies outside")])
def test_a_garbled_supply_fails(text, message):
    with pytest.raises(StudyError, match=message):
        crossings.check_supplies((text,))


def test_an_empty_item_or_a_repeated_supply_fails():
    with pytest.raises(StudyError, match="empty item"):
        crossings.split("tt,,ss_cold", "corners")
    with pytest.raises(StudyError, match="a supply repeats"):
        crossings.check_supplies(("3.0", "3.00"))


@pytest.mark.parametrize("argv, message", [
    (["--corners", "tt,nokit"], "corner nokit is not a corner"),
    (["--supplies", "3.0,3.7"], "supply 3.7 V lies outside"),
    (["--vc-corners", "nokit"], "corner nokit is not a corner"),
])
def test_main_refuses_a_bad_condition_before_any_run(argv, message, capsys, tmp_path):
    assert crossings.main(argv + ["--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_vc_levels_run_from_2v8_to_vdd():
    assert crossings.vc_levels(3.3) == ("2.8", "2.9", "3.0", "3.1", "3.2", "3.3")
    assert crossings.vc_levels(2.8) == ("2.8",)
    with pytest.raises(StudyError, match="under the lowest VC"):
        crossings.vc_levels(2.79)


# -------------------------------------------------------------------- rows --

def test_rows_are_read_from_the_specification_and_the_configuration():
    found = {row["name"]: row for row in crossings.rows()}
    limits = {row["name"]: row for row in tables.read(LIMITS, "limits", StudyError)["spec"]}
    assert found["gain_mid"]["min"] == limits["gain_mid"]["min"]
    assert found["gain_mid"]["max"] == limits["gain_mid"]["max"]
    assert found["gain_mid"]["kind"] == "binding" and found["cmrr_stretch"]["kind"] == "stretch"
    assert found["reference_iref"]["kind"] == "own" and found["ib"]["kind"] == "own, stretch"
    assert found["shutdown_current"]["at"] == {"temp": 27}
    # a mismatch row repeats its row's limits, and cmrr is taken in its samples alone
    assert "gain_mid_mismatch" not in found and found["cmrr"]["samples"] == limits["cmrr"]["samples"]
    assert crossings.samples_of(list(found.values())) == limits["cmrr"]["samples"]


def test_a_garbled_or_missing_specification_fails():
    with pytest.raises(StudyError, match="garbled"):
        crossings.rows(limits=CASES / "garbled.toml")
    with pytest.raises(StudyError, match="cannot read"):
        crossings.rows(limits=CASES / "absent.toml")


@pytest.mark.parametrize("row, message", [
    ('name = "gain_mid"\nfigure = "ac.gain_mid_db"\n', "neither min nor max"),
    ('name = "gain_mid"\nfigure = "ac.gain_mid_db"\nmin = "17"\n', "min '17' is not a number"),
    ('name = "gain_mid"\nfigure = "gain_mid_db"\nmin = 17.0\n', "is not BENCH.NAME"),
    ('name = "cmrr"\nfigure = "cmrr.cmrr_1k_db"\nmin = 50.0\nsamples = "40"\n', "samples '40' is not a count"),
    ('name = "gain_mid"\nfigure = "ac.gain_mid_db"\nmin = 17.0\nat = {temp = [-40, 85]}\n', "one fixed temperature"),
])
def test_a_row_the_crossings_cannot_judge_fails(row, message, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]\n" + row)
    with pytest.raises(StudyError, match=message):
        crossings.rows(limits=limits)


def test_a_bench_without_a_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain_mid"\nfigure = "ac.gain_mid_db"\nmin = 17.0\n')
    with pytest.raises(StudyError, match="no row reads the bench"):
        crossings.rows(limits=limits, config=limits)


# ----------------------------------------------------------------- judging --

@pytest.mark.parametrize("value, met", [(0.499, False), (0.5, True), (1.6, True), (1.601, False)])
def test_a_figure_just_past_either_limit_misses(value, met):
    assert crossings.meets(IREF, value) is met


@pytest.mark.parametrize("row, value, met", [
    (DOWN, 1.0, True), (DOWN, 1.001, False), (CMRR, 50.0, True), (CMRR, 49.99, False),
])
def test_a_figure_just_past_a_lone_limit_misses(row, value, met):
    assert crossings.meets(row, value) is met


@pytest.mark.parametrize("picked", [[(1, 60.0, "layout"), (2, 55.0, "layout")],
                                    [(2, 55.0, "layout"), (1, 60.0, "layout")]])
def test_the_worst_sample_is_the_least_in_either_order(picked):
    assert crossings.worst_sample(CMRR, picked)[0] == 2


def test_a_tie_goes_to_the_lower_sample_and_no_sample_fails():
    assert crossings.worst_sample(CMRR, [(7, 55.0, "layout"), (3, 55.0, "layout")])[0] == 3
    with pytest.raises(StudyError, match="no sample"):
        crossings.worst_sample(CMRR, [])


@pytest.mark.parametrize("where, expected", [
    ("tt vdd=3.0", ("tt", {"vdd": "3.0"}, None)),
    ("ss_cold temp=27 vdd=3.6", ("ss_cold", {"temp": "27", "vdd": "3.6"}, None)),
    ("ff_hot vdd=3.0 sample 12", ("ff_hot", {"vdd": "3.0"}, 12)),
])
def test_places_are_read_with_their_conditions_and_sample(where, expected):
    assert crossings.parse_where(where) == expected


def test_a_garbled_place_fails():
    with pytest.raises(StudyError, match="cannot read the place"):
        crossings.parse_where("tt vdd")


def test_judge_reads_each_crossing_and_picks_the_worst_sample():
    cases = crossings.judge([IREF, DOWN, CMRR], VALUES, ("tt", "ss_cold"), ("3.0", "3.6"), 2)
    assert cases[("reference_iref", "tt", "3.0")]["value"] == pytest.approx(0.42679657)
    assert not cases[("reference_iref", "tt", "3.0")]["met"]
    assert cases[("reference_iref", "tt", "3.6")]["met"]
    assert cases[("shutdown_current", "ss_cold", "3.6")]["value"] == pytest.approx(1.9e-06)
    assert cases[("cmrr", "tt", "3.0")]["sample"] == 2
    assert cases[("cmrr", "ss_cold", "3.6")]["sample"] == 1
    assert not cases[("cmrr", "ss_cold", "3.6")]["met"]


def test_a_missing_crossing_or_sample_fails():
    with pytest.raises(StudyError, match="reference_iref has 0 figures at ff_hot"):
        crossings.judge([IREF], VALUES, ("ff_hot",), ("3.0",), 2)
    with pytest.raises(StudyError, match="cmrr has 2 figures at tt at vdd = 3.0, not 3"):
        crossings.judge([CMRR], VALUES, ("tt",), ("3.0",), 3)
    with pytest.raises(StudyError, match="has no figure in the run"):
        crossings.judge([dict(IREF, name="absent")], VALUES, ("tt",), ("3.0",), 2)


def test_repeated_samples_fail():
    doubled = {"cmrr": [("tt vdd=3.0 sample 1", 60.0, "dB", "layout"), ("tt vdd=3.0 sample 1", 61.0, "dB", "layout")]}
    with pytest.raises(StudyError, match=r"samples \[1, 1\] are not 1 to 2"):
        crossings.judge([CMRR], doubled, ("tt",), ("3.0",), 2)


# ------------------------------------------------------------------- kept --

def cases_of():
    return crossings.judge([IREF, CMRR, WIDE], VALUES, ("tt", "ss_cold"), ("3.0", "3.6"), 2)


def test_a_kept_miss_passes_and_an_unkept_one_is_named():
    kept = crossings.read_pending((CASES / "pending.txt").read_text())
    assert set(kept) == {"plan:crossing:reference_iref_3v0_tt", "plan:crossing:reference_iref_3v0_ss_cold"}
    unkept, idle = crossings.verdict(cases_of(), kept, [IREF, CMRR, WIDE], KNOWN)
    # cmrr at ss_cold, 3.6 V misses and is not kept; the stretch row's misses gate nothing
    assert [(case["row"]["name"], case["corner"], case["level"]) for case in unkept] == [("cmrr", "ss_cold", "3.6")]
    assert idle == []


def test_a_pending_row_under_a_met_case_or_naming_nothing_fails():
    kept = {"plan:crossing:reference_iref_3v6_tt": "met", "plan:crossing:reference_iref_3v0_tt": "kept",
            "plan:crossing:reference_iref_3v0_ss_cold": "kept", "plan:crossing:cmrr_3v6_ss_cold": "kept",
            "plan:crossing:nokit_row_3v0_tt": "typo", "plan:crossing:reference_iref_3v0_ff_hot": "not run"}
    unkept, idle = crossings.verdict(cases_of(), kept, [IREF, CMRR, WIDE], KNOWN)
    assert unkept == []
    assert idle == ["pending row plan:crossing:nokit_row_3v0_tt names no row, supply and corner",
                    "pending row plan:crossing:reference_iref_3v6_tt keeps no miss of this run"]


def test_a_pending_row_without_a_reason_or_twice_fails():
    with pytest.raises(StudyError, match="has no reason"):
        crossings.read_pending("plan:crossing:reference_iref_3v0_tt\n")
    with pytest.raises(StudyError, match="repeats"):
        crossings.read_pending("plan:crossing:a_3v0_tt one\nplan:crossing:a_3v0_tt two\n")


def test_the_kept_key_names_row_supply_and_corner():
    case = {"row": IREF, "corner": "ss_cold", "level": "3"}
    assert crossings.kept_key(case) == "plan:crossing:reference_iref_3v0_ss_cold"


# ----------------------------------------------------- res and cap corners --

def netlists(*names):
    return {name: (CASES / name).read_text() for name in names}


def test_the_case_kit_leaves_a_mos_netlist_alone():
    found = crossings.passive_check(CASES / "kit", netlists("extracted.spice"))
    assert not found["acts"]
    assert found["parameters"] == ["cap_cpara", "res_rpara", "rsh_rsil"]
    assert found["models"] == ["cparasitic", "ptap1", "rparasitic", "rsil"]
    assert found["fixed"] == {"R": 2, "C": 2}
    assert found["read"] == ["cornerRES.lib", "cornerCAP.lib", "capacitors_mod.lib", "resistors_mod.lib",
                             "cornerMOShv.lib"]


def test_a_placed_kit_resistor_acts():
    found = crossings.passive_check(CASES / "kit", netlists("extracted.spice", "resistor.spice"))
    assert found["acts"]
    assert found["placed"] == {"resistor.spice": ["XR1 A B VSS  rsil w=0.5u l=2u"]}


def test_a_wiring_element_with_a_model_or_expression_acts():
    placed, fixed = crossings.instances("R1 a b rsil w=1u l=2u\nC1 a b c='1f*cap_cpara'\nC2 a b 1f\n",
                                        {"rsil"})
    assert placed == ["R1 a b rsil w=1u l=2u", "C1 a b c='1f*cap_cpara'"]
    assert fixed == {"R": 0, "C": 1}


def test_a_mos_library_that_uses_a_passive_parameter_acts(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    with (kit / "cornerMOShv.lib").open("a") as library:
        library.write(".param sg13g2_hv_nmos_rsd = 'res_rpara * 2'\n")
    found = crossings.passive_check(kit, netlists("extracted.spice"))
    assert found["acts"] and found["elsewhere"] == {"cornerMOShv.lib": ["res_rpara"]}


def test_a_missing_or_empty_corner_library_fails(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    (kit / "cornerCAP.lib").unlink()
    with pytest.raises(StudyError, match="cannot read .*cornerCAP.lib"):
        crossings.passive_check(kit, {})
    (kit / "cornerCAP.lib").write_text("* nothing here\n")
    with pytest.raises(StudyError, match="holds no section"):
        crossings.passive_check(kit, {})


def test_the_kit_corners_leave_the_design_schematics_alone():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's libraries cannot be read")
    schematics = {path.name: path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))}
    found = crossings.passive_check(crossings.kit_models(), schematics)
    assert not found["acts"], found
    assert {"rsil", "rppd", "rhigh", "cap_cmim"} <= set(found["models"])


# ------------------------------------------------------------------ report --

def test_the_report_marks_each_miss_and_says_how_it_is_held():
    found = [IREF, CMRR]
    corners, supplies = ("tt", "ss_cold"), ("3.0", "3.6")
    cases = crossings.judge(found, VALUES, corners, supplies, 2)
    extras = {}
    for corner in corners:
        for level in supplies:
            extras[("reference", corner, level)] = {"iss_0_ua": 0.09, "iss_15_ua": 1.4}
            extras[("codes", corner, level)] = {"gain_db_code0": 3.6, "gain_db_code15": 24.0}
            extras[("startup", corner, level)] = {"t_settle_us_code0": 10.3}
    crossing = {"extras": extras, "commands": ("signoff sim a", "signoff sim b")}
    vc = {"points": {("tt", "3.3"): {"gain_mid": 19.98, "bandwidth_mid": 1340.2, "netlist": "layout"}},
          "commands": ["signoff sim c"]}
    passive = crossings.passive_check(CASES / "kit", netlists("extracted.spice"))
    runs = crossings.Runs()
    runs.count, runs.seconds, runs.wall = 300, 2662.0, 1702.0
    kept = crossings.read_pending((CASES / "pending.txt").read_text())
    text = crossings.report(found, cases, corners, supplies, 2, crossing, vc, passive, kept, runs, "abc1234")
    assert "300 ngspice runs took 2662 one-core seconds" in text
    assert "| reference_iref | own | 0.5 uA to 1.6 uA | extracted | 0.4268 * | 1.377 | 0.2841 * | 1.294 |" in text
    assert "| cmrr | binding | at least 50 dB | extracted | 68.25 (2) | 70 (1) | 66 (1) | 49.5 (1) * |" in text
    assert "kept as plan:crossing:reference_iref_3v0_tt" in text
    assert "49.5 dB at ss_cold, 3.6 V, sample 1, against at least 50 dB; not kept in signoff/pending" in text
    assert "does not act" in text
    assert "| tt | 3.3 | 19.98 | 1340.2 | extracted |" in text
