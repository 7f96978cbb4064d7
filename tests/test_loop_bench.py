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
