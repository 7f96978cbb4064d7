# ---------------------------------------------------------------------------
# test_power_report.py   hand estimates, checks and readers of make power
# ---------------------------------------------------------------------------

import math

import pytest

from potwell import sizing
from potwell.analysis import common, power_report

StudyError = power_report.StudyError

KIT_LINES = """
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'      epsroxo =  3.9
+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'       epsroxo =  3.9
"""


def test_oxide_reads_both_types():
    cox = power_report.oxide(KIT_LINES)
    assert cox["nmos"] == pytest.approx(3.9 * 8.854e-12 / 7.4256e-9)
    assert cox["pmos"] == pytest.approx(3.9 * 8.854e-12 / 6.945e-9)


def test_oxide_missing_a_type_fails():
    with pytest.raises(StudyError, match="no toxo of the hv pmos"):
        power_report.oxide(KIT_LINES.splitlines()[1])
    with pytest.raises(StudyError, match="nmos and pmos"):
        power_report.oxide("garbled")


def test_gate_area_walks_the_amplifier_instances():
    cells = sizing.load()
    # NB: MND and MNP of the bias generator and the ISS sink of each conveyor, 30/4 µm each
    assert power_report.gate_area(cells, "ccia", "NB") == (480.0, "nmos")
    # PB: MPP and the ISS source of each conveyor, 10/4 µm each
    assert power_report.gate_area(cells, "ccia", "PB") == (120.0, "pmos")
    with pytest.raises(StudyError, match="no gate of ccia sits on NOWHERE"):
        power_report.gate_area(cells, "ccia", "NOWHERE")


def test_startup_hand_matches_a_hand_calculation():
    probe = {"nb_v": 0.5, "pb_v": 2.8, "ilsb_ua": 0.2, "ipb_ua": 0.25}
    cox   = {"nmos": 4.5e-3, "pmos": 5.0e-3}
    areas = {"NB": (300.0, "nmos"), "PB": (150.0, "pmos")}
    hand  = power_report.startup_hand(probe, areas, cox, 3.3)
    # NB: 2/3 x 4.5 fF/µm² x 300 µm² = 0.9 pF, 0.9 pF x 0.5 V / 0.2 µA = 2.25 µs
    # PB: 2/3 x 5.0 fF/µm² x 150 µm² = 0.5 pF, 0.5 pF x 0.5 V / 0.25 µA = 1.0 µs
    assert hand["c_nb_pf"] == pytest.approx(0.9)
    assert hand["t_nb_us"] == pytest.approx(2.25)
    assert hand["t_pb_us"] == pytest.approx(1.0)
    assert hand["t_us"] == pytest.approx(3.25)
    with pytest.raises(StudyError, match="no charging current"):
        power_report.startup_hand(dict(probe, ilsb_ua=0.0), areas, cox, 3.3)


def test_factor_check_just_past_two_either_way():
    assert power_report.factor_check(1.0, 1.99)["passed"]
    assert not power_report.factor_check(1.0, 2.01)["passed"]
    assert power_report.factor_check(2.0, 1.01)["passed"]
    assert not power_report.factor_check(2.02, 1.0)["passed"]
    with pytest.raises(StudyError):
        power_report.factor_check(0.0, 1.0)


def test_relative_check_just_past_its_limit():
    assert common.relative_check("a", 1.24, 1.0, 0.25)["passed"]
    assert not common.relative_check("a", 1.26, 1.0, 0.25)["passed"]
    assert not common.relative_check("a", 0.74, 1.0, 0.25)["passed"]
    with pytest.raises(StudyError):
        common.relative_check("a", 1.0, 0.0, 0.25)


def test_worst_sample_in_both_orders():
    assert common.worst_sample({1: {"x": 50.0}, 2: {"x": 40.0}}, "x") == 2
    assert common.worst_sample({1: {"x": 40.0}, 2: {"x": 50.0}}, "x") == 1
    assert common.worst_sample({1: {"x": 40.0}, 2: {"x": 50.0}}, "x", least=False) == 2
    with pytest.raises(StudyError):
        common.worst_sample({}, "x")


def test_psrr_bound_matches_a_hand_calculation():
    # slope ln(2) / 0.6 V = 1.155 /V; spread 10 mV; 10 / (0.03 x 1.155) = 288.5, 49.2 dB
    bound = power_report.psrr_bound(10.0, [10.0, -10.0], 1.0, 2.0, 3.0, 3.6)
    assert bound["slope"] == pytest.approx(math.log(2) / 0.6)
    assert bound["sigma_mv"] == pytest.approx(10.0)
    assert bound["bound_db"] == pytest.approx(20 * math.log10(10 / (0.03 * math.log(2) / 0.6)))
    with pytest.raises(StudyError):
        power_report.psrr_bound(10.0, [1.0], 1.0, 2.0, 3.0, 3.6)
    with pytest.raises(StudyError):
        power_report.psrr_bound(10.0, [1.0, 2.0], 0.0, 2.0, 3.0, 3.6)


def test_row_limit_reads_the_specification_and_fails_on_a_missing_row(tmp_path):
    assert common.row_bound("shutdown_current", "max") == 1.0
    assert common.row_bound("startup_time", "max") == 100.0
    with pytest.raises(StudyError, match="no nokit_row row"):
        common.row_bound("nokit_row", "max")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(StudyError, match="garbled"):
        common.row_bound("startup_time", "max", garbled)
