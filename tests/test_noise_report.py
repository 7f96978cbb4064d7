# ---------------------------------------------------------------------------
# test_noise_report.py   noise table, hand sum, HD3 and the benches' bad input
# ---------------------------------------------------------------------------

import math
import pathlib
import subprocess

import numpy as np
import pytest

from potwell import sizing
from potwell.analysis import common, devices, equations, noise_report
from potwell.analysis.common import StudyError

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = pathlib.Path(__file__).parent / "cases" / "noise"
DEVICES = (CASES / "devices_tt.txt").read_text()
SWEEP   = (CASES / "thd_sweep_tt.txt").read_text()

# the three devices of the case and their groups
MAPPING = {("C1", "M1"): ("cccii", "conveyor_n"), ("R", "MP"): ("active_res", "resistor"),
           ("B", "MND"): ("bias_gen", "distribution")}


def operating():
    return common.read_figures(DEVICES, noise_report.OPERATING + ("gain_lin", "onoise_spectrum"))


# ----------------------------------------------------------------- reading --

def test_device_noise_reads_each_device_and_adds_the_two_flicker_parts():
    noise = noise_report.device_noise(DEVICES)
    assert set(noise) == set(MAPPING)
    m1 = noise[("C1", "M1")]
    assert m1["total"] == pytest.approx(7.7971750e-07 ** 2, rel=1e-9, abs=0)
    assert m1["flicker"] == pytest.approx(7.7662510e-07 ** 2, rel=1e-9, abs=0)
    assert m1["idid"] == pytest.approx(5.9428451e-08 ** 2, rel=1e-9, abs=0)


def test_device_noise_parts_add_to_the_total():
    m1 = noise_report.device_noise(DEVICES)[("C1", "M1")]
    assert sum(power for name, power in m1.items() if name != "total") == pytest.approx(m1["total"], rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("nsg13_hv_nmos_idid = 5.9428451e-08", "nsg13_hv_nmos_idid = 5.94x8451e-08"),
     "not a number"),
    (lambda text: text.replace("nsg13_hv_nmos_idid = 5.9428451e-08", "nsg13_hv_nmos_idid = nan"), "not finite"),
    (lambda text: text.replace("nsg13_hv_nmos_idid = 5.9428451e-08", "nsg13_hv_nmos_idid = -5.9428451e-08"),
     "below zero"),
    (lambda text: text + "onoise_n.xdut.xc1.xm1.nsg13_hv_nmos_idid = 1.0e-08\n", "printed twice"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("onoise_n.xdut.xr.xmp.nsg13_hv_nmos =")), "no total noise for R.MP"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("onoise_n")),
     "no device noise"),
])
def test_device_noise_fails_on_bad_output(change, message):
    with pytest.raises(StudyError, match=message):
        noise_report.device_noise(change(DEVICES))


def test_groups_of_the_amplifier_cover_every_device_once():
    cells = sizing.load()
    mapping = noise_report.groups_of(cells)
    assert mapping[("C1", "M1")] == mapping[("C2", "M2")] == ("cccii", "conveyor_n")
    assert mapping[("C2", "MSNK")] == ("cccii", "MSNK")
    assert mapping[("B", "MNC")] == ("bias_gen", "MNC")
    assert len(mapping) == 2 * 10 + 2 + sum(len(g["devices"]) for g in cells["bias_gen"]["groups"]) + \
        len(cells["bias_gen"]["devices"])


def test_groups_of_refuses_a_cell_without_instances():
    with pytest.raises(StudyError, match="no ccia cell of instances"):
        noise_report.groups_of({"ccia": {"instances": []}})


# -------------------------------------------------------------- noise table --

def test_noise_table_refers_to_the_input_and_groups():
    rows, groups = noise_report.noise_table(noise_report.device_noise(DEVICES), 10.0, MAPPING)
    assert rows[("C1", "M1")]["total"] == pytest.approx(7.7971750e-07 ** 2 / 100, rel=1e-9, abs=0)
    assert groups[("cccii", "conveyor_n")]["devices"] == ["C1.M1"]
    assert rows[("R", "MP")]["thermal"] == pytest.approx(4.2993744e-08 ** 2 / 100, rel=1e-6, abs=0)


def test_noise_table_fails_on_a_device_the_sizing_file_lacks():
    mapping = {key: value for key, value in MAPPING.items() if key != ("B", "MND")}
    with pytest.raises(StudyError, match="B.MND, which the sizing file does not hold"):
        noise_report.noise_table(noise_report.device_noise(DEVICES), 10.0, mapping)


def test_noise_table_fails_on_a_device_not_printed():
    mapping = {**MAPPING, ("C2", "M1"): ("cccii", "conveyor_n")}
    with pytest.raises(StudyError, match="no noise printed for C2.M1"):
        noise_report.noise_table(noise_report.device_noise(DEVICES), 10.0, mapping)


@pytest.mark.parametrize("gain", [0.0, -10.0])
def test_noise_table_refuses_a_gain_that_is_not_positive(gain):
    with pytest.raises(StudyError, match="cannot refer"):
        noise_report.noise_table(noise_report.device_noise(DEVICES), gain, MAPPING)


def test_largest_orders_by_noise_either_way_and_by_name_on_ties():
    rows = {("A", "M1"): {"total": 2.0}, ("B", "M1"): {"total": 3.0}, ("C", "M1"): {"total": 2.0}}
    assert noise_report.largest(rows, 2) == [("B", "M1"), ("A", "M1")]
    rows[("A", "M1")]["total"] = 4.0
    assert noise_report.largest(rows, 2) == [("A", "M1"), ("B", "M1")]


# -------------------------------------------------------------------- hand --

def test_hand_sum_adds_its_contributions_and_takes_rx_of_the_x_devices():
    table, cells = devices.load(), sizing.load()
    hand = noise_report.hand_noise(table, cells, operating())
    found = hand["devices"]
    assert hand["rx"] == pytest.approx(1 / (found["M2"]["gms"] + found["M6"]["gms"]))
    total = sum(entry["total"] for entry in hand["contributions"].values())
    assert hand["density"] == pytest.approx(total, rel=1e-9, abs=0)
    # the diode's noise reaches the X branch through gm2/gm1
    assert hand["contributions"]["M1"]["weight"] == pytest.approx((found["M2"]["gm"] / found["M1"]["gm"]) ** 2)
    assert hand["contributions"]["M2"]["weight"] == 1.0
    assert hand["contributions"]["resistor"]["total"] == pytest.approx(
        2 * hand["rx"] ** 2 * equations.thermal_resistor(hand["ra"], 27), rel=1e-9, abs=0)


def test_hand_sum_of_one_device_by_hand():
    table, cells = devices.load(), sizing.load()
    figures = operating()
    hand = noise_report.hand_noise(table, cells, figures)
    nmos = table["tt"]["nmos"]
    drain = figures["xc1_m2_id"]
    m2 = noise_report.conveyor_devices(cells)["M2"]
    k = nmos["u_cox"] * m2["w"] / m2["l"]
    gm = equations.gms_ekv(drain, nmos["n_ref"], k, 27) / nmos["n_ref"]
    ic = drain / (2 * nmos["n_ref"] * k * equations.thermal_voltage(27) ** 2)
    q = (math.sqrt(1 + 4 * ic) - 1) / 2
    flicker = gm ** 2 * (nmos["kf_a"] + nmos["kf_b"] * q) / (m2["w"] * m2["l"] * 1e3)
    assert hand["contributions"]["M2"]["flicker"] == pytest.approx(2 * hand["rx"] ** 2 * flicker, rel=1e-9, abs=0)


def test_hand_sum_refuses_a_missing_operating_current():
    figures = operating()
    del figures["xc1_msnk_id"]
    with pytest.raises(KeyError):
        noise_report.hand_noise(devices.load(), sizing.load(), figures)


def test_conveyor_devices_refuse_a_cell_without_its_sink():
    cells = sizing.load()
    cells["cccii"]["devices"] = [d for d in cells["cccii"]["devices"] if d["name"] != "MSNK"]
    with pytest.raises(StudyError, match="the cccii cell has no MSNK"):
        noise_report.conveyor_devices(cells)


# ------------------------------------------------------------------ checks --

KT4 = 4 * 1.380649e-23 * 300.15


@pytest.mark.parametrize("ratio, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_thermal_check_just_inside_and_past_ten_percent(ratio, passed):
    gds, z = 1e-5, 1e5
    expected = KT4 * gds * z ** 2
    assert noise_report.thermal_check(ratio * expected, gds, z, 27)["passed"] is passed


@pytest.mark.parametrize("power", [0.0, -1e-15])
def test_thermal_check_fails_on_noise_that_is_not_positive(power):
    check = noise_report.thermal_check(power, 1e-5, 1e5, 27)
    assert not check["passed"]


@pytest.mark.parametrize("gds, z", [(0.0, 1e5), (1e-5, 0.0)])
def test_thermal_check_refuses_no_resistance(gds, z):
    with pytest.raises(StudyError, match="no resistance"):
        noise_report.thermal_check(1e-15, gds, z, 27)


def test_hd3_of_a_cubic_by_hand():
    x = np.linspace(-5e-3, 5e-3, 101)
    u = x / 5e-3
    found = noise_report.hd3_of(x, 0.05 * u + 0.0002 * u ** 2 + 0.00004 * u ** 3, 5e-3)
    assert found["hd3_pct"] == pytest.approx(100 * 0.00004 / (4 * 0.05))
    assert found["hd2_pct"] == pytest.approx(100 * 0.0002 / (2 * 0.05))
    assert found["gain"] == pytest.approx(10.0)


def test_hd3_of_the_case_sweep():
    x, y = noise_report.read_sweep(SWEEP, 5.0, 101)
    found = noise_report.hd3_of(x, y, 5e-3)
    assert found["hd3_pct"] == pytest.approx(0.0318, abs=0.0005)


def test_hd3_refuses_too_few_points_and_a_flat_transfer():
    with pytest.raises(StudyError, match="too few"):
        noise_report.hd3_of([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0)
    with pytest.raises(StudyError, match="no linear term"):
        noise_report.hd3_of(np.linspace(-1, 1, 11), np.zeros(11), 1.0)


@pytest.mark.parametrize("change, points, message", [
    (lambda text: text.replace("v-sweep", "time"), 101, "header"),
    (lambda text: text.replace("-4.900000000000e-03", "-4.9000x0000000e-03"), 101, "not two numbers"),
    (lambda text: text, 100, "101 points, the deck printed 100"),
    (lambda text: "\n".join(text.splitlines()[:-1]), 101, "100 points, the deck printed 101"),
    (lambda text: "", 101, "header"),
])
def test_read_sweep_fails_on_bad_input(change, points, message):
    with pytest.raises(StudyError, match=message):
        noise_report.read_sweep(change(SWEEP), 5.0, points)


def test_read_sweep_fails_on_another_span():
    with pytest.raises(StudyError, match="does not run from -6 mV to 6 mV"):
        noise_report.read_sweep(SWEEP, 6.0, 101)


@pytest.mark.parametrize("value, passed", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_hand_limit_just_inside_and_past_ten_percent(value, passed):
    check = noise_report.relative("hand", value, 100.0, noise_report.HAND_LIMIT)
    assert check["passed"] is passed


def test_worst_picks_the_greatest_either_way_and_the_first_on_ties():
    assert noise_report.worst({"tt": 1.0, "ss_hot": 2.0}) == "ss_hot"
    assert noise_report.worst({"tt": 2.0, "ss_hot": 1.0}) == "tt"
    assert noise_report.worst({"tt": 2.0, "ss_hot": 2.0}) == "tt"
    assert noise_report.worst({"tt": 2.0, "ss_hot": 1.0}, greatest=False) == "ss_hot"
    with pytest.raises(StudyError):
        noise_report.worst({})


def test_area_scale_by_hand_and_out_of_reach():
    # 90 scalable and 10 fixed down to 40: 90 / 30 = 3
    assert noise_report.area_scale((90.0, 10.0), 40.0) == pytest.approx(3.0)
    assert noise_report.area_scale((90.0, 10.0), 10.0) is None
    assert noise_report.area_scale((90.0, 10.0), 200.0) == 1.0


# -------------------------------------------------------------- bad input --

def sim(config, bench, out):
    return subprocess.run(["signoff", "sim", str(config), bench, "--schematic", "--corner", "tt", "-j", "1",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)


def log_of(out, bench):
    log = out / "spec" / bench / "tt" / "run.log"
    return log.read_text() if log.is_file() else ""


def broken_run(tmp_path, bench, replace, by):
    """A copy of a bench deck with one line garbled, run through a copy of the configuration at tt."""
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    assert rest.count(replace) == 1, replace
    broken = tmp_path / f"{bench}_broken.sp"
    broken.write_text(f"{title}\n* Deliberate test bug: {replace.splitlines()[-1]!r} garbled to "
                      f"{by.splitlines()[-1]!r}\n" + rest.replace(replace, by))
    config = (ROOT / "signoff" / "ccia.toml").read_text()
    entry = f'deck = "benches/{bench}.sp"'
    assert config.count(entry) == 1
    copy = tmp_path / "ccia.toml"
    copy.write_text(config.replace(entry, f'deck = "{broken}"'))
    result = sim(copy, bench, tmp_path / "run")
    return result, log_of(tmp_path / "run", bench)


@pytest.mark.parametrize("bench, replace, by, figure", [
    ("noise", "let vn_1k_nv  = inoise_spectrum[0] * 1e9", "let vn_1k_nv  = inoise_spectrum[0] * 1e9 * 0 * (1e308 * 10)",
     "vn_1k_nv"),
    ("noise", "let vn_10k_nv = inoise_spectrum[1] * 1e9", "let vn_10k_nv = inoise_spectrum_gone[1] * 1e9",
     "vn_10k_nv"),
    ("noise", "noise v(outp, outn) vid dec 10 0.5 150\nlet vn_rms_150_uv = inoise_total * 1e6",
     "noise v(outp, outn) vid dec 10 0.5 150\nlet vn_rms_150_uv = inoise_totl * 1e6", "vn_rms_150_uv"),
    ("thd", "let thd_pct = thd11", "let thd_pct = thd12", "thd_pct"),
    ("thd", "let thd_pct = thd11", "let thd_pct = thd11 * 0 * (1e308 * 10)", "thd_pct"),
])
def test_a_figure_that_ngspice_does_not_produce_fails_the_run_with_its_name(tmp_path, bench, replace, by, figure):
    result, log = broken_run(tmp_path, bench, replace, by)
    output = result.stdout + result.stderr
    assert f"{figure}=" not in output
    assert f"{bench}: figure {figure} was not produced" in log
    assert "not measured" in output


def test_the_clean_noise_deck_prints_every_figure(tmp_path):
    sim(ROOT / "signoff" / "ccia.toml", "noise", tmp_path / "run")
    figures = common.read_figures(log_of(tmp_path / "run", "noise"), noise_report.NOISE)
    assert 100 < figures["vn_1k_nv"] < 400 and figures["vn_10k_nv"] < figures["vn_1k_nv"]
    assert figures["vn_rms_150_uv"] < figures["vn_rms_10k_uv"]
