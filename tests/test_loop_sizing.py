# ---------------------------------------------------------------------------
# test_loop_sizing.py   loop sizes, [conveyor] table and hand report
# ---------------------------------------------------------------------------

import copy
import math
import pathlib
import tomllib

import pytest

from potwell import sizing
from potwell.analysis import common, devices, equations, hand_report, loop_bench, loop_sizing

CASES = pathlib.Path(__file__).parent / "cases"
TABLE = tomllib.loads((CASES / "devices_tt.toml").read_text())
SPEC  = {"gain_min_db": 17.0, "gain_max_db": 23.0, "bandwidth_min_hz": 500e3}


def two_corners(first, second):
    """The placeholder table at tt and at a slower copy named slow, in the given order."""
    table = copy.deepcopy(TABLE)
    slow  = copy.deepcopy(TABLE["tt"])
    slow["nmos"]["u_cox"] *= 0.8
    slow["pmos"]["vth0"]  += 0.1
    table["slow"] = slow
    return table, [first, second]


# ------------------------------------------------------------ specification --

def test_spec_rows_from_the_specification():
    assert loop_sizing.spec_rows() == SPEC


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "gain_mid"\nmin = 17.0\nmax = 23.0\n', "no bandwidth_mid row"),
    ('[[spec]]\nname = "gain_mid"\nmin = 17.0\nmax = "23"\n[[spec]]\nname = "bandwidth_mid"\nmin = 500.0\n',
     "no numeric max"),
    ('[[spec]]\nname = "gain_mid"\nmin = 23.0\nmax = 17.0\n[[spec]]\nname = "bandwidth_mid"\nmin = 500.0\n',
     "is empty"),
    ("[[spec]\nname = ", "garbled"),
])
def test_bad_specification_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(loop_sizing.LoopSizingError, match=message):
        loop_sizing.spec_rows(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(loop_sizing.LoopSizingError, match="cannot read"):
        loop_sizing.spec_rows(tmp_path / "absent.toml")


# ------------------------------------------------------------- hand forms --

def test_gate_source_against_hand_calculation():
    # VT = 25.865 mV, Is = 2 x 1.15 x 1.17e-3 x VT^2 = 1.8003 uA, sqrt(IC) = 0.99992,
    # ln(e^0.99992 - 1) = 0.54123, 2 n VT = 59.49 mV, so VGS - Vth = 32.20 mV;
    # Vth(1.65) = 0.64 + 0.45 (sqrt(2.45) - sqrt(0.8)) = 0.94187 V, VGS = 0.97407 V
    vgs = loop_sizing.gate_source(TABLE, "tt", "nmos", 1.8e-6, 10.0, 1.65)
    assert vgs == pytest.approx(0.97407, abs=2e-5)


def test_saturation_voltage_is_four_vt_in_weak_inversion():
    # VT (2 sqrt(1/4) + 3) = 4 VT = 103.46 mV at 27 C; at IC = 2, VT (2 x 1.5 + 3) = 155.19 mV
    assert loop_sizing.saturation_voltage(0.0, 27) == pytest.approx(0.10346, abs=1e-5)
    assert loop_sizing.saturation_voltage(2.0, 27) == pytest.approx(0.15519, abs=1e-5)


def test_headroom_of_source_and_sink():
    room = loop_sizing.headroom(TABLE, "tt", 10.0, 20.0)
    assert room["va"] == pytest.approx(1.65 + 0.97407, abs=2e-5)
    assert room["source"] == pytest.approx(3.3 - room["va"])
    assert room["sink"] == room["vb"] and 0 < room["vb"] < 1.65


@pytest.mark.parametrize("width, expected", [(24.9, 4), (25.1, 6), (1.0, 2)])
def test_fingers_round_to_the_nearest_even_count(width, expected):
    assert loop_sizing.fingers_for(width, 5.0) == expected


@pytest.mark.parametrize("width, expected", [(20.0, 4), (20.1, 6)])
def test_bias_fingers_round_up(width, expected):
    assert loop_sizing.fingers_for(width, 5.0, round_up=True) == expected


@pytest.mark.parametrize("values", [[18.0, 22.0], [22.0, 18.0]])
def test_midpoint_in_either_order(values):
    assert loop_sizing.midpoint(values) == 20.0


def test_midpoint_of_nothing_fails():
    with pytest.raises(loop_sizing.LoopSizingError, match="no corner"):
        loop_sizing.midpoint([])


# --------------------------------------------------------------- bandwidth --

def test_bandwidth_bound_just_past_the_limit():
    # RA(tt) = 100.58 kohm puts the 1 pF pole at 1/(2 pi x 100.58k x 1p) = 1.5824 MHz
    ra = loop_sizing.ra_corner(TABLE, "tt")
    assert ra == pytest.approx(100582, rel=1e-4)
    edge = 1 / (2 * math.pi * ra * loop_sizing.CB)
    assert edge == pytest.approx(1.5824e6, rel=1e-4)
    loop_sizing.bandwidth_check(TABLE, dict(SPEC, bandwidth_min_hz=edge * 0.999), ["tt"])
    with pytest.raises(loop_sizing.LoopSizingError, match="puts the pole below"):
        loop_sizing.bandwidth_check(TABLE, dict(SPEC, bandwidth_min_hz=edge * 1.001), ["tt"])


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_bandwidth_takes_the_largest_ra_in_either_order(order):
    table, corners = two_corners(*order)
    worst, ra, _ = loop_sizing.bandwidth_check(table, SPEC, corners)
    assert worst == "slow"
    assert ra == pytest.approx(loop_sizing.ra_corner(TABLE, "tt") / 0.8, rel=1e-9)


# ------------------------------------------------------------- loop sizes --

def test_solved_loop_centres_the_gain_spread():
    table, corners = two_corners("tt", "slow")
    w_over_l = loop_sizing.solve_w_over_l(table, corners, 20.0)
    gains = loop_sizing.gains(table, corners, w_over_l)
    assert loop_sizing.midpoint(gains.values()) == pytest.approx(20.0, abs=1e-6)


def test_gain_beyond_the_weak_inversion_floor_fails():
    with pytest.raises(loop_sizing.LoopSizingError, match="weak-inversion floor"):
        loop_sizing.solve_w_over_l(TABLE, ["tt"], 40.0)


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_bias_device_sized_at_the_least_headroom_in_either_order(order):
    table, corners = two_corners(*order)
    rooms = {corner: loop_sizing.headroom(table, corner, 20.0, 50.0)["sink"] for corner in corners}
    assert rooms["slow"] < rooms["tt"]
    sink = loop_sizing.bias_device(table, corners, "nmos", "sink", 20.0, 50.0)
    assert sink["corner"] == "slow"
    _, vdsat = loop_sizing.bias_figures(table, "slow", sink)
    assert vdsat <= loop_sizing.BIAS_SHARE * rooms["slow"]


def test_bias_device_without_headroom_fails():
    table = copy.deepcopy(TABLE)
    table["tt"]["pmos"]["vth0"] = 1.6
    with pytest.raises(loop_sizing.LoopSizingError, match="no headroom"):
        loop_sizing.bias_device(table, ["tt"], "nmos", "sink", 20.0, 50.0)


def test_bias_device_below_four_vt_fails():
    # Vth0 = 1.25 V leaves VB near 0.15 V, half of which is under 4 VT
    table = copy.deepcopy(TABLE)
    table["tt"]["pmos"]["vth0"] = 1.25
    assert 0 < loop_sizing.headroom(table, "tt", 20.0, 50.0)["sink"] < 2 * 0.10346
    with pytest.raises(loop_sizing.LoopSizingError, match="weak-inversion floor"):
        loop_sizing.bias_device(table, ["tt"], "nmos", "sink", 20.0, 50.0)


def test_derive_fails_on_a_table_without_the_corner():
    with pytest.raises(loop_sizing.LoopSizingError, match="cannot be sized"):
        loop_sizing.derive(TABLE, SPEC, ["tt", "ss_cold"])


# ------------------------------------------------------------- sizing file --

def test_sizing_file_holds_the_derived_sizes(capsys):
    assert loop_sizing.main([]) == 0
    assert "M1, M2: 2 x 5/1 um" in capsys.readouterr().out


def test_write_and_stale_round_trip(tmp_path):
    table = devices.load()
    sizes = loop_sizing.derive(table, loop_sizing.spec_rows(), common.corners())
    path  = tmp_path / "sizing.toml"
    text  = sizing.SIZING.read_text()
    path.write_text(text.replace('{ name = "M1", fingers = 2, d = "A"', '{ name = "M1", fingers = 6, d = "A"'))
    assert loop_sizing.stale(sizes, path)
    loop_sizing.write(sizes, path)
    assert not loop_sizing.stale(sizes, path)
    assert path.read_text() == text


@pytest.mark.parametrize("markers", [0, 2])
def test_sizing_file_with_no_or_two_generated_parts_fails(tmp_path, markers):
    sizes = loop_sizing.derive(devices.load(), loop_sizing.spec_rows(), common.corners())
    path  = tmp_path / "sizing.toml"
    part  = f"{loop_sizing.BEGIN}\n{loop_sizing.END}\n"
    path.write_text("[[cell]]\n" + part * markers)
    with pytest.raises(loop_sizing.LoopSizingError, match=f"holds {markers} generated"):
        loop_sizing.stale(sizes, path)


def test_cli_fails_on_stale_sizing_file(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.SIZING.read_text().replace('{ name = "M5", fingers = 8', '{ name = "M5", fingers = 10'))
    assert loop_sizing.main(["--sizing", str(path)]) == 1
    assert "does not hold these sizes" in capsys.readouterr().err


def test_cli_fails_on_missing_device_table(tmp_path, capsys):
    assert loop_sizing.main(["--devices", str(tmp_path / "absent.toml")]) == 1
    assert "loop_sizing:" in capsys.readouterr().err


# --------------------------------------------------------- conveyor table --

CONVEYOR = tomllib.loads(sizing.SIZING.read_text())


def edited(change):
    data = copy.deepcopy(CONVEYOR)
    change(data)
    return data


def test_conveyor_table_reads():
    bias = sizing.conveyor()
    assert bias["iss_ua"] == 1.8
    assert bias["iss_sink"]["type"] == "nmos" and bias["iss_sink"]["w"] == 30.0
    assert bias["iss_source"]["model"] == "sg13_hv_pmos"


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("conveyor"), "missing 'conveyor'"),
    (lambda data: data["conveyor"].pop("iss_sink"), "missing 'iss_sink'"),
    (lambda data: data["conveyor"]["iss_source"].update(type="nmos"), "type must be pmos"),
    (lambda data: data["conveyor"]["iss_sink"].update(fingers=0), "'fingers' must be 1 or more"),
    (lambda data: data["conveyor"]["iss_sink"].update(l=0.4), "at least 0.45 um"),
    (lambda data: data["conveyor"].update(iss_ua="1.8"), "positive number"),
])
def test_bad_conveyor_table_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_conveyor(edited(change))


def test_garbled_or_missing_sizing_file_fails_for_conveyor(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[conveyor\niss_ua = 1.8\n")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.conveyor(path)
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.conveyor(tmp_path / "absent.toml")


# ------------------------------------------------------------- hand report --

def test_bench_corners_are_the_specification_corners():
    spec = common.corners()
    assert list(loop_bench.CORNERS) == list(spec)
    for name, corner in spec.items():
        assert loop_bench.CORNERS[name]["temp"] == corner["temp"]
        assert loop_bench.CORNERS[name]["section"] == f"mos_{corner['process']}"


def test_loop_ratios_need_every_loop_device():
    cells = sizing.load()
    assert hand_report.loop_ratios(cells) == {"M1": 10.0, "M2": 10.0, "M5": 40.0, "M6": 40.0}
    cells["cccii_loop"]["groups"] = cells["cccii_loop"]["groups"][:1]
    with pytest.raises(hand_report.ReportError, match="no M5, M6"):
        hand_report.loop_ratios(cells)


@pytest.mark.parametrize("ratios, expected", [
    ({"M1": 10.0, "M2": 9.0, "M5": 20.0, "M6": 21.0}, 0.90),
    ({"M1": 10.0, "M2": 11.0, "M5": 20.0, "M6": 19.0}, 0.95),
])
def test_hand_ix_ratio_takes_the_smaller_pair_ratio(ratios, expected):
    bias = sizing.conveyor()
    assert hand_report.hand(TABLE, "tt", ratios, bias)["ix_ratio"] == pytest.approx(expected)


def test_hand_rx_matches_the_sizing_form():
    # 12.854 kohm for 10/1 and 20/1 um at 1.8 uA, as in the sweep's hand calculation
    figures = hand_report.hand(TABLE, "tt", {"M1": 10.0, "M2": 10.0, "M5": 20.0, "M6": 20.0}, sizing.conveyor())
    assert figures["rx_kohm"] == pytest.approx(12.854, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(100.582 / 12.854), abs=1e-3)


def test_unknown_corner_fails():
    with pytest.raises(hand_report.ReportError, match="no corner nokit_corner"):
        hand_report.check_corners(["tt", "nokit_corner"])


def figures(rx, ix, va, vb):
    return {"rx_kohm": rx, "ix_ratio": ix, "va": va, "vb": vb}


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_report_names_the_worst_corners_in_either_order(order):
    table, corners = two_corners(*order)
    ratios = {"M1": 20.0, "M2": 20.0, "M5": 50.0, "M6": 50.0}
    bias   = sizing.conveyor()
    hands  = {corner: hand_report.hand(table, corner, ratios, bias) for corner in corners}
    extracted = {"tt":   figures(hands["tt"]["rx_kohm"] / 1.05, 1.01, 2.60, 0.40),
                 "slow": figures(hands["slow"]["rx_kohm"] / 1.20, 0.97, 2.70, 0.30)}
    ra   = {"tt": 100.0, "slow": 150.0}
    toy_rows = {corner: {**extracted[corner], "ix_ua": 1.7} for corner in corners}
    text = hand_report.report(corners, hands, extracted, extracted, ra,
                              {"M1": {"w": 20.0, "l": 1.0, "fingers": 4}, "M5": {"w": 50.0, "l": 1.0, "fingers": 10}},
                              bias, loop_bench.toy_run(), toy_rows)
    assert "departs most from the extracted loop at slow (+20.0%)" in text
    assert "departs most from 1 at slow (0.970)" in text
    assert f"({low_corner(extracted, ra)})" in text.split("spreads from ")[1].split(" to ")[0]
    assert "sink is" in text and text.split("sink is ")[1].split(" at ")[1].startswith("slow")


def low_corner(extracted, ra):
    return min(ra, key=lambda corner: ra[corner] / extracted[corner]["rx_kohm"])


def test_report_on_the_schematic_at_tt(tmp_path):
    cells = sizing.load()
    hands, sim, ext, ra, text = hand_report.make(hand_report.SCHEMATIC, hand_report.SCHEMATIC, tmp_path,
                                                 devices.load(), cells, sizing.conveyor(), ["tt"])

    # hand Rx against the schematic within the sweep's 30%, and X carrying ISS within 6%
    assert abs(hands["tt"]["rx_kohm"] / sim["tt"]["rx_kohm"] - 1) < 0.30
    assert abs(sim["tt"]["ix_ratio"] - 1) < 0.06
    assert sim == ext
    assert ra["tt"] == pytest.approx(110.0, rel=0.02)
    assert "| tt |" in text
