# ---------------------------------------------------------------------------
# test_blocks_report.py   parser, arithmetic, tolerances and one reference run
# ---------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from potwell.analysis import blocks_report, equations, signoff_sim

CASES   = pathlib.Path(__file__).parent / "cases" / "blocks"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")
RUNS    = [(corner, "iss=1.8u") for corner in CORNERS]


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------ parser --

def test_parse_reads_every_run_of_a_good_output():
    figures = blocks_report.parse(case("conveyor.txt"), "conveyor", blocks_report.CONVEYOR, RUNS)
    assert set(figures) == set(RUNS)
    assert figures[("ss_cold", "iss=1.8u")]["ix_ratio"] == pytest.approx(0.92926)
    assert figures[("tt", "iss=1.8u")]["bw_mhz"] == pytest.approx(22.775)


def test_parse_fails_on_a_run_with_an_error():
    with pytest.raises(blocks_report.BlocksError, match="conveyor tt dvx=0.0: the run failed: ngspice: Error"):
        blocks_report.parse(case("error.txt"), "conveyor", blocks_report.CONVEYOR, [("tt", "dvx=0.0")])


def test_parse_fails_on_a_garbled_value():
    # conveyor.txt with rx_kohm at ss_hot written 12.3.83
    with pytest.raises(blocks_report.BlocksError, match="ss_hot iss=1.8u: figure rx_kohm is not a number"):
        blocks_report.parse(case("garbled.txt"), "conveyor", blocks_report.CONVEYOR, RUNS)


def test_parse_fails_on_a_missing_figure():
    # conveyor.txt without iz_ratio at ff_cold
    with pytest.raises(blocks_report.BlocksError, match="ff_cold iss=1.8u: figure iz_ratio missing"):
        blocks_report.parse(case("missing.txt"), "conveyor", blocks_report.CONVEYOR, RUNS)


def test_parse_fails_on_a_missing_run_or_no_run_at_all():
    text = "".join(line for line in case("conveyor.txt").splitlines(keepends=True) if not line.startswith("conveyor sf"))
    with pytest.raises(blocks_report.BlocksError, match="no run line at sf iss=1.8u"):
        blocks_report.parse(text, "conveyor", blocks_report.CONVEYOR, RUNS)
    rows = "".join(line for line in case("conveyor.txt").splitlines(keepends=True) if not line.startswith("conveyor "))
    with pytest.raises(blocks_report.BlocksError, match="no run line"):
        blocks_report.parse(rows, "conveyor", blocks_report.CONVEYOR, RUNS)
    with pytest.raises(blocks_report.BlocksError, match="unparsed line"):
        blocks_report.parse("SIGNOFF ERROR: there is no corner xx\n", "conveyor", blocks_report.CONVEYOR, RUNS)


# -------------------------------------------------------------- exit codes --

@pytest.mark.parametrize("name, code, runs, passes", [
    ("conveyor.txt", 0, RUNS, True),
    ("supplies.txt", 1, [("tt", "vdd=3.0"), ("tt", "vdd=3.6")], True),
    ("error.txt", 1, [("tt", "dvx=0.0")], False),
    ("conveyor.txt", 1, RUNS, False),
    ("conveyor.txt", 2, RUNS, False),
])
def test_exit_one_passes_only_for_missed_rows(monkeypatch, tmp_path, name, code, runs, passes):
    bench = "reference" if name == "supplies.txt" else "conveyor"
    names = blocks_report.REFERENCE if bench == "reference" else blocks_report.CONVEYOR
    monkeypatch.setattr(signoff_sim.shutil, "which", lambda tool: "/usr/local/bin/signoff")
    monkeypatch.setattr(signoff_sim.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, code, case(name), ""))
    if passes:
        figures, missed = blocks_report.simulate(bench, tmp_path, names, runs)
        assert set(figures) == set(runs) and missed == (code == 1)
    else:
        with pytest.raises(blocks_report.BlocksError, match=f"exited {code}|the run failed"):
            blocks_report.simulate(bench, tmp_path, names, runs)


# -------------------------------------------------------------- arithmetic --

def test_gain_row_at_one_point_against_hand_calculation():
    # RB = 50 mV / 1 uA = 50 kohm, RA/RB = 100/50 = 2
    # ideal gain 20 log10(100/10) = 20 dB, predicted 20 log10(100/12.5) = 20 log10(8) = 18.062 dB
    # difference 18.062 - 20 = -1.938 dB
    row = blocks_report.gain_row(100.0, 50.0, 1.0, 0.98, 10.0, 12.5)
    assert row["rb_kohm"] == pytest.approx(50.0)
    assert row["ratio"] == pytest.approx(2.0)
    assert row["gain_ideal_db"] == pytest.approx(20.0)
    assert row["gain_real_db"] == pytest.approx(18.062, abs=1e-3)
    assert row["gain_shift_db"] == pytest.approx(-1.938, abs=1e-3)


def test_gain_row_fails_without_a_resistance():
    with pytest.raises(blocks_report.BlocksError, match="not a resistance"):
        blocks_report.gain_row(100.0, 50.0, 0.0, 0.98, 10.0, 12.5)


def test_iref_beta_weak_against_hand_number():
    # VT at 27 C = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.8649 mV
    # Iref = 1.5 x 25.8649 mV x ln 4 / 50 kohm = 53.785 mV / 50 kohm = 1.0757 uA
    assert equations.iref_beta_weak(1.5, 27, 4, 50e3) == pytest.approx(1.0757e-6, rel=1e-4)


@pytest.mark.parametrize("k, rb", [(4, 0.0), (4, -50e3), (1, 50e3), (0.5, 50e3)])
def test_iref_beta_weak_refuses_bad_inputs(k, rb):
    with pytest.raises(ValueError, match="RB|K"):
        equations.iref_beta_weak(1.5, 27, k, rb)


# ------------------------------------------------------------------ checks --

@pytest.mark.parametrize("limit", [blocks_report.LOOP_LIMIT, blocks_report.FORM_LIMIT, blocks_report.IREF_LIMIT])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_check_just_inside_and_just_past(limit, sign):
    assert blocks_report.relative_check("a", 10.0 * (1 + sign * (limit - 1e-4)), 10.0, limit)["passed"]
    assert not blocks_report.relative_check("a", 10.0 * (1 + sign * (limit + 1e-4)), 10.0, limit)["passed"]


def test_iref_limit_catches_a_factor_of_two():
    for value in (2.0, 0.5):
        assert not blocks_report.relative_check("Iref", value, 1.0, blocks_report.IREF_LIMIT)["passed"]


def probe(gaps):
    return {corner: {"ix_derived": 0.98 + gap, "ix_device": 0.98} for corner, gap in gaps}


@pytest.mark.parametrize("gap, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_probe_check_just_inside_and_just_past(gap, passes):
    check = blocks_report.probe_check(probe([("tt", 0.002), ("ss_cold", gap)]))
    assert check["corner"] == "ss_cold" and check["passed"] is passes
    assert bool(blocks_report.failures([check])) is not passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_gap_and_spread_pick_in_either_order(order):
    gaps = [("ff_hot", -0.003), ("tt", 0.002)]
    assert blocks_report.worst_gap(probe([gaps[index] for index in order])) == "ff_hot"
    gains = [("ss_cold", 19.44), ("ff_hot", 20.46)]
    low, high, span = blocks_report.spread(dict(gains[index] for index in order))
    assert (low, high) == ("ss_cold", "ff_hot") and span == pytest.approx(1.02)


@pytest.mark.parametrize("failed, code", [([], 0), (["Iref against the weak-inversion form at tt: +30.0%"], 1)])
def test_main_exits_1_on_a_failed_second_simulation(monkeypatch, tmp_path, failed, code):
    monkeypatch.setattr(blocks_report, "make", lambda *arguments: ("# report\n", failed))
    assert blocks_report.main(["--out", str(tmp_path)]) == code
    assert (tmp_path / "report.md").read_text() == "# report\n"


# --------------------------------------------------------------------- run --

def test_reference_at_tt_gives_iref_within_its_row(tmp_path):
    figures, _ = blocks_report.simulate("reference", tmp_path / "reference", blocks_report.REFERENCE,
                                        [("tt", "")], corner="tt")
    assert 0.5 <= figures[("tt", "")]["iref_ua"] <= 1.6


# --------------------------------------------------------------- amplifier --

REFERENCE_TT = {"iss_15_ua": 3.0, "iss_8_ua": 2.0, "iss_source_8_ua": 2.1, "iref_ua": 1.0}


def test_supply_hand_sums_the_blocks():
    # conveyors 2 (3.15 + 2 * 0.9 * 3) = 17.1, distribution 6, reference 3
    assert blocks_report.supply_hand(REFERENCE_TT, 0.9) == pytest.approx(26.1)


def test_bias_hand_is_the_source_less_the_sink_in_either_order():
    assert blocks_report.bias_hand(REFERENCE_TT) == pytest.approx(100.0)
    assert blocks_report.bias_hand(dict(REFERENCE_TT, iss_source_8_ua=1.9)) == pytest.approx(100.0)


def test_gain_check_fails_just_past_one_db_either_way():
    assert blocks_report.gain_check(20.99, 20.0)["passed"]
    assert not blocks_report.gain_check(21.01, 20.0)["passed"]
    assert not blocks_report.gain_check(18.99, 20.0)["passed"]
    assert blocks_report.failures([blocks_report.gain_check(21.01, 20.0)]) == [
        "amplifier gain at tt against RA/Rx from the blocks: +1.0100 at tt, beyond 1"]
