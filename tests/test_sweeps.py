# ---------------------------------------------------------------------------
# test_sweeps.py   30% check, sweep rows and both ngspice sweeps
# ---------------------------------------------------------------------------

import copy
import pathlib
import time
import tomllib

import pytest

from potwell import sizing
from potwell.analysis import devices, equations, loop_bench, sweeps

CASES       = pathlib.Path(__file__).parent / "cases"
PLACEHOLDER = CASES / "devices_tt.toml"
TABLE       = tomllib.loads(PLACEHOLDER.read_text())


def row(point, sizing_error, paper_error=0.0):
    return {"point": point, "sizing_error": sizing_error, "paper_error": paper_error}


def ra_output(values):
    return "\n".join(f"ra_kohm_{index} = {value:.7e}" for index, value in enumerate(values)) + "\n"


# ------------------------------------------------------------------- check --

@pytest.mark.parametrize("error", [0.301, -0.301])
def test_check_fails_just_past_the_limit(error):
    rows = [row("VC = 3.30 V", 0.05), row("VC = 2.80 V", error)]
    with pytest.raises(sweeps.SweepError, match="VC = 2.80 V"):
        sweeps.check("RA sweep", rows)


@pytest.mark.parametrize("error", [0.299, -0.299])
def test_check_passes_just_inside_the_limit(error):
    rows = [row("VC = 3.30 V", 0.05), row("VC = 2.80 V", error)]
    assert sweeps.check("RA sweep", rows)["point"] == "VC = 2.80 V"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_largest_magnitude_in_either_order(order):
    rows = [row("ISS = 0.2 µA", -0.21), row("ISS = 20 µA", 0.146)]
    assert sweeps.worst([rows[index] for index in order])["point"] == "ISS = 0.2 µA"
    rows = [row("ISS = 0.2 µA", 0.057), row("ISS = 20 µA", -0.146)]
    assert sweeps.worst([rows[index] for index in order])["point"] == "ISS = 20 µA"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_check_names_the_worst_of_two_failing_points(order):
    rows = [row("VC = 2.80 V", -0.42), row("VC = 2.85 V", 0.37)]
    with pytest.raises(sweeps.SweepError, match=r"-42\.0% at VC = 2\.80 V"):
        sweeps.check("RA sweep", [rows[index] for index in order])


def test_worst_of_paper_errors_skips_undefined_points():
    rows = [row("a", 0.0, None), row("b", 0.0, -0.6), row("c", 0.0, 0.2)]
    assert sweeps.worst(rows, "paper_error")["point"] == "b"
    assert [entry["point"] for entry in sweeps.misses(rows)] == ["b"]


def test_check_fails_on_empty_sweep_or_missing_form():
    with pytest.raises(sweeps.SweepError, match="no points"):
        sweeps.check("Rx sweep", [])
    with pytest.raises(sweeps.SweepError, match="no sizing form"):
        sweeps.check("Rx sweep", [row("a", 0.0), row("b", None)])


# ----------------------------------------------------------------- figures --

def test_ra_figures_read_in_kohm():
    figures = loop_bench.parse(ra_output([587.5, 115.9]), sweeps.ra_names((2.8, 3.3)))
    assert sweeps.ra_values(figures, (2.8, 3.3)) == pytest.approx([587.5e3, 115.9e3])


def test_missing_ra_figure_fails():
    text = ra_output([587.5, 437.6, 343.8]).replace("ra_kohm_1 = 4.3760000e+02\n", "")
    with pytest.raises(loop_bench.BenchError, match="ra_kohm_1 missing"):
        loop_bench.parse(text, sweeps.ra_names((2.8, 2.85, 2.9)))
    with pytest.raises(sweeps.SweepError, match="ra_kohm_1"):
        sweeps.ra_values({"ra_kohm_0": 587.5, "ra_kohm_2": 343.8}, (2.8, 2.85, 2.9))


@pytest.mark.parametrize("value", ["abc", "nan", "1.2.3"])
def test_garbled_ra_figure_fails(value):
    text = ra_output([587.5, 437.6]).replace("4.3760000e+02", value)
    with pytest.raises(loop_bench.BenchError, match="ra_kohm_1"):
        loop_bench.parse(text, sweeps.ra_names((2.8, 2.85)))


def test_negative_or_missing_resistance_fails():
    with pytest.raises(sweeps.SweepError, match="not a resistance"):
        sweeps.ra_values({"ra_kohm_0": -115.9}, (3.3,))
    with pytest.raises(sweeps.SweepError, match="not a resistance"):
        sweeps.rx_value({"rx_kohm": 0.0}, 1.8e-6)
    with pytest.raises(sweeps.SweepError, match="rx_kohm missing"):
        sweeps.rx_value({"rx_ac_kohm": 11.6}, 1.8e-6)


# -------------------------------------------------------------------- rows --

def test_rx_row_at_one_point_against_hand_calculation():
    # VT = 25.865 mV; M2 10/1: Is = 2 x 1.15 x 1.17e-3 x VT^2 = 1.8003 uA, IC = 1.000,
    # gms2 = 69.59u x 2/(1 + sqrt(5)) = 43.01 uA/V; M6 20/1: Is = 0.8991 uA, IC = 2.002,
    # gms6 = 69.59u x 2/(1 + sqrt(9.008)) = 34.79 uA/V; Rx = 12.854 kohm
    # against 11.57 kohm simulated the error is 12.854/11.57 - 1 = +11.1%
    # square law 1/(64.90u + 44.90u) = 9.107 kohm, -21.3%
    (entry,) = sweeps.rx_rows([1.8e-6], [11.57e3], TABLE, 10.0, 20.0)
    assert entry["sizing"] == pytest.approx(12854, rel=1e-3)
    assert entry["sizing_error"] == pytest.approx(0.111, abs=1e-3)
    assert entry["paper"] == pytest.approx(9107.5, rel=1e-3)
    assert entry["paper_error"] == pytest.approx(-0.213, abs=1e-3)
    assert entry["ic2"] == pytest.approx(1.000, abs=1e-3)
    assert entry["region"] == "moderate/moderate"


def test_ra_row_at_one_point_against_hand_calculation():
    # Vth(1.65) = 0.9419 V, RA = 1/(1.17e-4 x 0.12 x 0.7081) = 100.58 kohm, against
    # 115.9 kohm simulated -13.2%; Eq. (7) 1/(1.17e-4 x 0.12 x 2.02) = 35.26 kohm, -69.6%
    (entry,) = sweeps.ra_rows([3.3], [115.9e3], TABLE)
    assert entry["sizing"] == pytest.approx(100582, rel=1e-3)
    assert entry["sizing_error"] == pytest.approx(-0.132, abs=1e-3)
    assert entry["paper"] == pytest.approx(35260, rel=1e-3)
    assert entry["paper_error"] == pytest.approx(-0.696, abs=1e-3)
    assert entry["overdrive"] == pytest.approx(0.7081, abs=1e-4)


def hand_values(sizes=(10.0, 20.0)):
    rx = [equations.rx_sizing(TABLE, "tt", iss, *sizes) for iss in sweeps.ISS_POINTS]
    ra = [equations.ra_sizing(TABLE, "tt", sweeps.RA_W / sweeps.RA_L, vc, sweeps.VREF) for vc in sweeps.VC_POINTS]
    return rx, ra


def test_evaluate_names_the_failing_sweep_and_point():
    rx, ra = hand_values()
    ra[0] = ra[0] / 0.65   # sizing form 35% low at 2.80 V
    _, _, failures = sweeps.evaluate(rx, ra, TABLE, 10.0, 20.0)
    assert len(failures) == 1
    assert failures[0].startswith("RA sweep") and "VC = 2.80 V" in failures[0]


def test_evaluate_fails_on_missing_key_or_short_sweep():
    rx, ra = hand_values()
    table = copy.deepcopy(TABLE)
    del table["tt"]["pmos"]["n_ref"]
    with pytest.raises(sweeps.SweepError, match="no key 'n_ref'"):
        sweeps.evaluate(rx, ra, table, 10.0, 20.0)
    with pytest.raises(sweeps.SweepError, match="cannot run"):
        sweeps.evaluate(rx[:-1], ra, TABLE, 10.0, 20.0)


def test_sweep_points():
    assert len(sweeps.ISS_POINTS) == 12
    assert sweeps.ISS_POINTS[0] == pytest.approx(0.2e-6)
    assert sweeps.ISS_POINTS[-1] == pytest.approx(20e-6)
    assert sweeps.VC_POINTS == (2.8, 2.85, 2.9, 2.95, 3.0, 3.05, 3.1, 3.15, 3.2, 3.25, 3.3)


def test_loop_sizes_from_the_sizing_file():
    assert sweeps.loop_sizes(sizing.load()) == (10.0, 40.0)
    cells = sizing.load()
    cells["cccii_loop"]["groups"] = cells["cccii_loop"]["groups"][:1]
    with pytest.raises(sweeps.SweepError, match="no M6"):
        sweeps.loop_sizes(cells)


def test_render_ra_deck(tmp_path):
    deck = sweeps.render_ra("tt", tmp_path)
    assert deck.splitlines()[0].startswith("triode hv nmos")
    assert "set num_threads=1" in deck
    assert "cornerMOShv.lib mos_tt" in deck
    assert "w=0.6u l=5u" in deck
    assert deck.count("alter vg dc =") == 11
    assert "alter vg dc = 2.800" in deck and "alter vg dc = 3.300" in deck


# --------------------------------------------------------------------- cli --

@pytest.fixture
def placeholder_table(monkeypatch):
    monkeypatch.setattr(devices, "load", lambda path: copy.deepcopy(TABLE))


def test_cli_passes_and_writes_report(tmp_path, monkeypatch, placeholder_table, capsys):
    monkeypatch.setattr(sweeps, "simulate", lambda *args, **kwargs: hand_values(sweeps.loop_sizes(sizing.load())))
    assert sweeps.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "report.md").read_text()
    assert "generated by potwell/analysis/sweeps.py" in text
    assert "The check passes on both sweeps." in text
    assert "within 30% at every point" in capsys.readouterr().out


def test_cli_exits_1_when_the_check_fails(tmp_path, monkeypatch, placeholder_table, capsys):
    rx, ra = hand_values(sweeps.loop_sizes(sizing.load()))
    rx[3] = rx[3] / 1.301
    monkeypatch.setattr(sweeps, "simulate", lambda *args, **kwargs: (rx, ra))
    assert sweeps.main(["--out", str(tmp_path)]) == 1
    assert "Rx sweep: sizing form misses simulation by +30.1% at ISS = 0.702 µA" in capsys.readouterr().err
    assert "The check fails" in (tmp_path / "report.md").read_text()


def test_cli_fails_without_device_table(tmp_path, capsys):
    assert sweeps.main(["--out", str(tmp_path), "--devices", str(tmp_path / "absent.toml")]) == 1
    assert "cannot read device table" in capsys.readouterr().err


# ----------------------------------------------------------------- ngspice --

def test_simulate_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(sweeps.SweepError, match="ngspice exited"):
        sweeps.simulate(netlist, tmp_path / "out", iss_points=(1.8e-6,), vc_points=(3.3,))
    with pytest.raises(sweeps.SweepError, match="not found"):
        sweeps.simulate(tmp_path / "absent.spice", tmp_path / "out")


def test_sweeps_at_tt_with_placeholder_table(tmp_path):
    start = time.monotonic()
    rx, ra, failures, sizes = sweeps.sweep(sweeps.NETLIST, tmp_path, TABLE)
    print(f"both sweeps in {time.monotonic() - start:.1f} s")
    assert sizes == (10.0, 40.0)
    assert len(rx) == 12 and len(ra) == 11
    assert (tmp_path / "rx" / "point_00" / "tt" / ".spiceinit").is_file()
    assert (tmp_path / "ra" / "tt" / ".spiceinit").is_file()

    # at 0.2 uA the loop sits near weak inversion, where Rx tends to VT/(2 ISS) = 64.66 kohm
    assert 1.0 < rx[0]["simulated"] / 64.66e3 < 1.3

    # the kit's 0.5/6 um triode device measures 169 kohm at VG = 3.3 V, 117 kohm scaled to 0.6/5 um
    assert ra[-1]["simulated"] == pytest.approx(169e3 * (0.5 / 6) / (0.6 / 5), rel=0.1)

    assert sweeps.check("Rx sweep", rx)
    assert [row["simulated"] for row in rx] == sorted((row["simulated"] for row in rx), reverse=True)
    assert [row["simulated"] for row in ra] == sorted((row["simulated"] for row in ra), reverse=True)


def test_sweeps_at_tt_pass_the_30_percent_check(tmp_path):
    start = time.monotonic()
    rx, ra, failures, _ = sweeps.sweep(sweeps.NETLIST, tmp_path, devices.load())
    print(f"both sweeps in {time.monotonic() - start:.1f} s")
    assert failures == []


# ---------------------------------------------------------- RA at VDS = 0 --

@pytest.mark.parametrize("corner, expected", [("tt", 110e3), ("ss_hot", 151e3), ("ff_cold", 75e3)])
def test_ra_at_zero_vds_against_the_second_simulation(tmp_path, corner, expected):
    # the kit notes give 0.6/5 um at VG = 3.3 V and VDS = 0; the 50 mV secant reads 5% high, beyond 2%
    kit     = loop_bench.pdk_root()
    figures = loop_bench.simulate(sweeps.render_ra(corner, kit, (3.3,)), tmp_path, kit, corner,
                                  names=sweeps.ra_names((3.3,)), deck=sweeps.RA_DECK.name)
    assert sweeps.ra_values(figures, (3.3,))[0] == pytest.approx(expected, rel=0.02)


def test_ra_deck_steps_the_drain_both_ways(tmp_path):
    deck = sweeps.render_ra("tt", tmp_path, (3.3,))
    assert ".param dvd  = 0.005" in deck
    assert "let vlow  = vref - dvd" in deck and "let vhigh = vref + dvd" in deck
    assert "VD    d    0    dc {vref}" in deck
