# ---------------------------------------------------------------------------
# test_loop_bench.py   parser, comparison and one run of the loop bench
# ---------------------------------------------------------------------------


import pytest

from potwell.analysis import loop_bench

ROOT      = loop_bench.ROOT
SCHEMATIC = ROOT / "cells" / "cccii_loop.spice"

OUTPUT = """
Circuit: cccii_loop x resistance and x current, corner tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ix_ua = 2.0509274e+00
ix_ratio = 1.1394041e+00
ix_net_na = -2.312454e+02
va = 2.6495412e+00
vb = 3.5588633e-01
rx_kohm = 1.0870945e+01
rx_ac_kohm = 1.0876000e+01
zt_level = 2.4161000e+00
zb_level = 7.1200000e-01
"""

# ------------------------------------------------------------------ parser --

def test_parse_reads_every_figure():
    figures = loop_bench.parse(OUTPUT)
    assert set(figures) == set(loop_bench.FIGURES)
    assert figures["rx_kohm"] == pytest.approx(10.870945)
    assert figures["ix_net_na"] == pytest.approx(-231.2454)


def test_parse_fails_on_missing_figure():
    text = OUTPUT.replace("rx_kohm = 1.0870945e+01\n", "")
    with pytest.raises(loop_bench.BenchError, match="rx_kohm"):
        loop_bench.parse(text)


def test_parse_fails_on_garbled_value():
    text = OUTPUT.replace("rx_kohm = 1.0870945e+01", "rx_kohm = abc")
    with pytest.raises(loop_bench.BenchError, match="not a number"):
        loop_bench.parse(text)


def test_parse_fails_on_nan_and_repeat():
    with pytest.raises(loop_bench.BenchError, match="not finite"):
        loop_bench.parse(OUTPUT.replace("va = 2.6495412e+00", "va = nan"))
    with pytest.raises(loop_bench.BenchError, match="twice"):
        loop_bench.parse(OUTPUT + "vb = 0.3\n")


# -------------------------------------------------------------- comparison --

@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_picks_largest_departure_in_either_order(order):
    values = {"tt": {"ix_ratio": 0.97}, "ss_cold": {"ix_ratio": 1.08}}
    rows   = {corner: values[corner] for corner in order}
    assert loop_bench.worst(rows, lambda figures: abs(loop_bench.ix_error(figures))) == "ss_cold"


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_picks_lowest_sink_headroom_in_either_order(order):
    values = {"tt": {"vb": 0.36}, "ff_hot": {"vb": 0.48}}
    rows   = {corner: values[corner] for corner in order}
    assert loop_bench.worst(rows, lambda figures: -figures["vb"]) == "tt"


# -------------------------------------------------------------------- deck --

def test_render_takes_netlist_section_and_temperature(tmp_path):
    netlist = tmp_path / "extracted.spice"
    deck    = loop_bench.render("ss_cold", netlist, tmp_path)
    assert deck.splitlines()[0].startswith("cccii_loop")
    assert f".include {netlist}" in deck
    assert "cornerMOShv.lib mos_ss" in deck
    assert ".temp -40" in deck
    assert "set num_threads=1" in deck


# ----------------------------------------------------------------- ngspice --

def test_run_at_tt_on_schematic(tmp_path):
    rows    = loop_bench.run(SCHEMATIC, tmp_path, ["tt"])
    figures = rows["tt"]
    assert 5 < figures["rx_kohm"] < 20
    assert 0.8 < figures["ix_ratio"] < 1.3
    assert 2.0 < figures["va"] < 3.3
    assert 0.0 < figures["vb"] < 1.0
    assert (tmp_path / "tt" / ".spiceinit").is_file()

    # second simulation: the X port's small-signal impedance at 1 Hz
    assert figures["rx_ac_kohm"] == pytest.approx(figures["rx_kohm"], rel=0.02)


def test_run_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(loop_bench.BenchError, match="ngspice exited"):
        loop_bench.run(netlist, tmp_path / "out", ["tt"])


# ----------------------------------------------------------------- toy run --

def test_toy_run_figures_read():
    toy = loop_bench.toy_run()
    assert toy["iss"] == pytest.approx(1.8e-6)
    assert toy["m1_m2"] == {"w": 10.0, "l": 1.0}
    assert toy["second"] == {"corner": "ss_cold", "ix_ratio": {3.3: 0.89, 3.0: 0.81}}
    assert loop_bench.ix_band(toy) == pytest.approx((1.69 / 1.8, 1.79 / 1.8))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rx_tt_kohm  = 12.3", "rx_tt_kohm  = -12.3"), "no positive number rx_tt_kohm"),
    (lambda text: text.replace("ix_min_ua   = 1.69", "ix_min_ua   = 1.80"), "ix_min_ua lies above ix_max_ua"),
    (lambda text: text.replace('corner   = "ss_cold"', 'corner   = "nokit"'), "names no corner"),
    (lambda text: text.replace("ix_ratio = [0.89, 0.81]", "ix_ratio = [0.89]"), "lists of one length"),
    (lambda text: text.replace("[toy]", "[toy"), "garbled"),
])
def test_bad_toy_run_figures_fail(tmp_path, change, message):
    path = tmp_path / "toy_run.toml"
    path.write_text(change(loop_bench.TOY_RUN.read_text()))
    with pytest.raises(loop_bench.BenchError, match=message):
        loop_bench.toy_run(path)
    with pytest.raises(loop_bench.BenchError, match="cannot read"):
        loop_bench.toy_run(tmp_path / "absent.toml")


@pytest.mark.parametrize("ratio, inside", [(0.9389, True), (0.9387, False), (0.9944, True), (0.9946, False)])
def test_toy_band_edges(ratio, inside):
    toy = loop_bench.toy_run()
    (line,) = loop_bench.compare({"tt": dict(loop_bench.parse(OUTPUT), ix_ratio=ratio)}, toy)
    assert line["in_band"] is inside


def test_bench_corners_carry_the_supply():
    assert {corner["vdd"] for corner in loop_bench.CORNERS.values()} == {3.3}


def test_unknown_corner_or_supply_fails(tmp_path, capsys):
    with pytest.raises(loop_bench.BenchError, match="no corner nokit"):
        loop_bench.run(SCHEMATIC, tmp_path, ["tt", "nokit"])
    assert loop_bench.main(["--out", str(tmp_path), "--vdd", "6.5"]) == 1
    assert "VDD = 6.5 V lies outside" in capsys.readouterr().err


def test_toy_netlist_holds_the_toy_sizes(tmp_path):
    text = loop_bench.toy_netlist(tmp_path).read_text()
    assert "XM2 ZT A X VSS sg13_hv_nmos w=10u l=1u ng=1" in text
    assert "XM6 ZB B X VDD sg13_hv_pmos w=20u l=1u ng=1" in text


def test_render_loads_x_drains_with_z_diodes(tmp_path):
    deck = loop_bench.render("tt", tmp_path / "loop.spice", tmp_path)
    assert "XDZT  ztd  ztd  vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2" in deck
    assert "XDZB  zbd  zbd  0    0    sg13_hv_nmos w=10u l=2u ng=2" in deck
    assert ".param vdd  = 3.3" in deck
    assert ".param vdd  = 3" in loop_bench.render("ss_cold", tmp_path / "loop.spice", tmp_path, vdd=3.0)


# -------------------------------------------------------- second simulation --

@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_ix_ratio_at_ss_cold_against_the_second_simulation(tmp_path, vdd):
    # the second simulation gives IX/ISS with 4/2 um Z diodes at the toy-size nmos pair, which the
    # loop holds; 0.02 catches a drain held at a fixed level, which reads up to 10% high
    toy     = loop_bench.toy_run()
    figures = loop_bench.run(SCHEMATIC, tmp_path, ["ss_cold"], vdd=vdd,
                             z_mirror=loop_bench.toy_z_mirror(toy))["ss_cold"]
    assert figures["ix_ratio"] == pytest.approx(toy["second"]["ix_ratio"][vdd], abs=0.02)

    # the top Z diode sits 0.975 V below VDD at ss_cold
    assert vdd - figures["zt_level"] == pytest.approx(0.975, abs=0.01)


def test_missing_kit_or_model_section_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(loop_bench.BenchError, match="kit file .*cornerMOShv.lib not found"):
        loop_bench.run(SCHEMATIC, tmp_path / "out", ["tt"])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(loop_bench.BenchError, match="PDK_ROOT is not set"):
        loop_bench.pdk_root()
