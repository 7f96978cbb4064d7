# ---------------------------------------------------------------------------
# test_sizing.py   sizing file reader and netlist writer
# ---------------------------------------------------------------------------

import copy
import pathlib
import tomllib

import pytest

from potwell import sizing
from potwell.primitives import cc_pair
from potwell.views import netlist

CASES = pathlib.Path(__file__).parent / "cases" / "sizing"
DATA  = tomllib.loads(sizing.SIZING.read_text())


def edited(change):
    data = copy.deepcopy(DATA)
    change(data)
    return data


def group(data, name):
    return next(entry for entry in data["group"] if entry["name"] == name)


# ------------------------------------------------------------------ reader --

def test_project_file_loads():
    cells = sizing.load()
    loop = cells["cccii_loop"]
    widths = {device["name"]: device["w"] for g in loop["groups"] for device in g["devices"]}
    assert widths == {"M1": 10.0, "M2": 10.0, "M5": 40.0, "M6": 40.0}


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.load(CASES / "garbled.toml")


def test_missing_length_fails():
    with pytest.raises(sizing.SizingError, match="group test_n: missing 'l'"):
        sizing.load(CASES / "missing_l.toml")


def test_unsplittable_group_fails():
    with pytest.raises(sizing.SizingError, match="cannot be split"):
        sizing.load(CASES / "unsplittable.toml")


@pytest.mark.parametrize("change, message", [
    (lambda d: group(d, "loop_n").update(l=-1.0),                   "positive number"),
    (lambda d: group(d, "loop_n").update(l="1u"),                   "positive number"),
    (lambda d: group(d, "loop_n").update(l=0.44),                   "at least 0.45"),
    (lambda d: [device.update(fingers=3) for device in group(d, "loop_n")["devices"]], "odd finger count"),
    (lambda d: group(d, "loop_n")["devices"][0].pop("s"),           "missing 's'"),
    (lambda d: group(d, "loop_n")["devices"][0].update(d="Q"),      "not ports"),
    (lambda d: group(d, "loop_n")["devices"][0].update(b="VDD"),    "body of an nmos"),
    (lambda d: group(d, "loop_p").update(rings=["ptap"]),           "must hold ntap"),
    (lambda d: group(d, "loop_p").update(type="bjt"),               "nmos or pmos"),
    (lambda d: d["cell"][0].update(generator="spiral"),             "unknown generator"),
    (lambda d: d["cell"][0].update(rings=["ntap"]),                 "own ptap ring"),
    (lambda d: d.pop("cell"),                                       "no \\[\\[cell\\]\\]"),
])
def test_bad_entry_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(edited(change))


# ------------------------------------------------ mirrors and triode pairs --

def test_project_arrays_load():
    cells = sizing.load()
    widths = {g["name"]: [device["w"] for device in g["devices"]] for cell in cells.values() for g in cell["groups"]}
    assert widths["mirror_n"] == [2.0, 4.0, 4.0]
    assert widths["binary_p"] == [10.0, 2.0, 2.0, 4.0, 8.0, 16.0]
    assert widths["triode"] == pytest.approx([0.6, 0.6])


def devices(data, name):
    return group(data, name)["devices"]


def triode_as_pmos(data):
    cell = next(entry for entry in data["cell"] if entry["name"] == "triode_pair_test")
    cell.update(ports=cell["ports"] + ["VDD"], rings=["ntap", "ptap"])
    group(data, "triode").update(type="pmos", rings=["ntap", "ptap"])
    for device in devices(data, "triode"):
        device.update(b="VDD")


@pytest.mark.parametrize("change, message", [
    (lambda d: group(d, "mirror_n").update(devices=devices(d, "mirror_n")[:1]),  "at least two devices, not 1"),
    (lambda d: group(d, "mirror_n").update(devices=devices(d, "mirror_n")[1:]),  "exactly one diode device .* not 0"),
    (lambda d: devices(d, "mirror_n")[1].update(d="G"),                          "exactly one diode device .* not 2"),
    (lambda d: devices(d, "binary_p")[1].update(d="G"),                          "at most one diode device"),
    (lambda d: devices(d, "mirror_n")[2].update(name="M1"),                      "two devices are named M1"),
    (lambda d: devices(d, "mirror_n")[2].update(g="D2"),                         "share one gate net"),
    (lambda d: devices(d, "mirror_n")[2].update(s="D2"),                         "one source net"),
    (lambda d: [device.update(g="VSS") for device in devices(d, "binary_n")],     "off the source and the rails"),
    (lambda d: [device.update(s="VSS") for device in devices(d, "mirror_p")],     "must be the body VDD"),
    (lambda d: devices(d, "mirror_n")[1].update(d="VSS"),                        "drain VSS must be"),
    (lambda d: devices(d, "mirror_n")[2].update(d="D1"),                         "drain D1 must be"),
    (lambda d: devices(d, "binary_n")[1].update(d="S"),                          "drain S must be"),
    (lambda d: devices(d, "binary_p")[4].update(fingers=8),                      "1, 1, 2, 4 .* not \\[1, 1, 2, 8, 8\\]"),
    (lambda d: devices(d, "binary_n")[1].update(fingers=2),                      "not \\[1, 2, 2\\]"),
    (lambda d: devices(d, "binary_n")[2].update(fingers=1),                      "not \\[1, 1, 1\\]"),
    (lambda d: group(d, "binary_n").update(devices=devices(d, "binary_n")[1:]),  "not \\[1, 2\\]"),
    (lambda d: group(d, "binary_p").update(devices=devices(d, "binary_p")[:2]),  "not \\[1\\]"),
    (lambda d: group(d, "mirror_p").update(finger_w=0.58),                       "drawn as two halves"),
    (lambda d: group(d, "binary_n").update(finger_w=0.58),                       "drawn as two halves"),
    (lambda d: group(d, "binary_n").update(finger_w=0.61),                       "drawn as two halves"),
    (lambda d: group(d, "triode").update(devices=devices(d, "triode") * 2),      "exactly two devices, not 4"),
    (lambda d: group(d, "test_n").update(devices=devices(d, "test_n") + devices(d, "test_n")[:1]), "exactly two devices, not 3"),
    (triode_as_pmos,                                                             "a triode pair is nmos"),
    (lambda d: devices(d, "triode")[1].update(fingers=4),                        "same fingers"),
    (lambda d: devices(d, "triode")[0].update(fingers=4),                        "same fingers"),
    (lambda d: [device.update(fingers=1) for device in devices(d, "triode")],     "odd finger count"),
    (lambda d: devices(d, "triode")[1].update(g="REF"),                          "share one gate"),
    (lambda d: devices(d, "triode")[1].update(d="OUTP"),                         "cannot be split"),
    (lambda d: [device.update(s="VSS") for device in devices(d, "triode")],       "only the body"),
])
def test_bad_array_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(edited(change))


@pytest.mark.parametrize("change", [
    lambda d: group(d, "mirror_p").update(finger_w=0.6),
    lambda d: group(d, "binary_n").update(finger_w=0.62),
    lambda d: group(d, "mirror_n").update(finger_w=0.3),
    lambda d: group(d, "binary_n").update(devices=devices(d, "binary_n")[:2]),
])
def test_array_at_its_limits_loads(change):
    sizing.check(edited(change))


# ----------------------------------------------------------------- pattern --

@pytest.mark.parametrize("first, second", [(2, 2), (2, 4), (4, 2), (4, 4), (1, 2), (3, 2), (6, 2)])
def test_pattern_shares_centroid(first, second):
    order = cc_pair.pattern(first, second, 1)
    assert order[0] == order[-1] == cc_pair.DUMMY
    places = {device: [i for i, slot in enumerate(order) if slot == device] for device in (0, 1)}
    assert [len(places[0]), len(places[1])] == [first, second]
    assert sum(places[0]) / first == pytest.approx(sum(places[1]) / second)


def test_pattern_both_odd_fails():
    with pytest.raises(ValueError, match="both odd"):
        cc_pair.pattern(1, 3, 1)


# ------------------------------------------------------------------ writer --

def test_loop_schematic_devices():
    text = netlist.render(sizing.load()["cccii_loop"])
    assert text.startswith("* cccii_loop")
    assert "generated by potwell/views/netlist.py" in text
    assert ".subckt cccii_loop VDD VSS Y X A B ZT ZB" in text
    assert "XM1 A A Y VSS sg13_hv_nmos w=10u l=1u ng=1" in text
    assert "XM6 ZB B X VDD sg13_hv_pmos w=40u l=1u ng=1" in text
    assert " m=" not in text


def test_mirror_schematic_devices():
    text = netlist.render(sizing.load()["mirror_n_test"])
    assert text.startswith("* mirror_n_test   interdigitated current mirror test instance")
    assert ".subckt mirror_n_test D1 D2 G VSS" in text
    assert "XMD G G VSS VSS sg13_hv_nmos w=2u l=1u ng=1" in text
    assert "XM2 D2 G VSS VSS sg13_hv_nmos w=4u l=1u ng=1" in text


def test_writer_fails_on_garbled_file(tmp_path, capsys):
    assert netlist.main(["--sizing", str(CASES / "garbled.toml"), "--out", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_writer_matches_committed_cells(tmp_path):
    assert netlist.main(["--out", str(tmp_path)]) == 0
    committed = pathlib.Path(__file__).parents[1] / "cells"
    for path in tmp_path.glob("*.spice"):
        assert path.read_text() == (committed / path.name).read_text(), path.name


# ---------------------------------------------------------------- Z mirrors --

def test_z_mirror_table_reads():
    mirror = sizing.z_mirror()
    assert mirror["top"]["model"] == "sg13_hv_pmos" and mirror["bottom"]["model"] == "sg13_hv_nmos"
    assert (mirror["top"]["w"], mirror["top"]["l"]) == (4.0, 2.0)


@pytest.mark.parametrize("text, message", [
    ("[conveyor]\n", "missing 'z_mirror'"),
    ('[z_mirror]\ntop = { type = "nmos", fingers = 1, finger_w = 4.0, l = 2.0 }\n', "type must be pmos"),
    ('[z_mirror]\ntop = { type = "pmos", fingers = 1, finger_w = 4.0, l = 2.0 }\n', "missing 'bottom'"),
    ('[z_mirror]\ntop = { type = "pmos", fingers = 1, finger_w = 4.0, l = 0.4 }\n'
     'bottom = { type = "nmos", fingers = 1, finger_w = 4.0, l = 2.0 }\n', "at least 0.45 um"),
    ("[z_mirror\n", "garbled"),
])
def test_bad_z_mirror_table_fails(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.z_mirror(path)
