# ---------------------------------------------------------------------------
# test_sizing.py   sizing file reader and netlist writer
# ---------------------------------------------------------------------------

import copy
import pathlib
import tomllib

import pytest

from cases import ring_cases
from potwell import layout, sizing
from potwell.checks import centroid, guard_ring, rules
from potwell.primitives import cc_pair
from potwell.views import netlist

CASES = pathlib.Path(__file__).parent / "cases" / "sizing"
DATA  = tomllib.loads(sizing.SIZING.read_text())
BLOCK = tomllib.loads((CASES / "block.toml").read_text())

# schematic-only cells: the block case
UNDRAWN = {"block"}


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
    assert "XM1 A A Y VSS sg13_hv_nmos w=10u l=1u ng=2" in text
    assert "XM6 ZB B X VDD sg13_hv_pmos w=40u l=1u ng=8" in text
    assert " m=" not in text


def test_mirror_schematic_devices():
    text = netlist.render(sizing.load()["mirror_n_test"])
    assert text.startswith("* mirror_n_test   interdigitated current mirror test instance")
    assert ".subckt mirror_n_test D1 D2 G VSS" in text
    assert "XMD G G VSS VSS sg13_hv_nmos w=2u l=1u ng=1" in text
    assert "XM2 D2 G VSS VSS sg13_hv_nmos w=4u l=1u ng=2" in text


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

def test_z_mirror_diodes_come_from_the_conveyor():
    mirror = sizing.z_mirror()
    assert mirror["top"]["model"] == "sg13_hv_pmos" and mirror["bottom"]["model"] == "sg13_hv_nmos"
    assert (mirror["top"]["w"], mirror["top"]["l"]) == (20.0, 2.0)
    assert (mirror["bottom"]["w"], mirror["bottom"]["l"]) == (10.0, 2.0)


def conveyor_groups(change):
    cells = sizing.load()
    groups = {group["name"]: group for group in cells["cccii"]["groups"]}
    change(cells, groups)
    return cells


@pytest.mark.parametrize("change, message", [
    (lambda cells, groups: cells.pop("cccii"),                                     "no cccii cell"),
    (lambda cells, groups: cells["cccii"]["groups"].remove(groups["z_top"]),       "no pmos group z_top"),
    (lambda cells, groups: groups["z_bottom"].update(type="pmos"),                 "no nmos group z_bottom"),
    (lambda cells, groups: groups["z_top"]["devices"][0].update(d="Z2"),           "group z_top: a Z mirror has exactly one diode, not 0"),
])
def test_bad_z_mirror_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.z_mirror_diodes(conveyor_groups(change))


# ------------------------------------------------------------- block cells --

BLOCK_NETLIST = """\
* block   beta-multiplier reference, start-up, DAC and distribution
* generated by potwell/views/netlist.py from potwell/sizing.toml; edit those, not this file

.subckt block VDD VSS INP INN OUT PB REF

* matched group input
XMA NA INP TAIL REF sg13_hv_pmos w=4u l=1u ng=2
XMB OUT INN TAIL REF sg13_hv_pmos w=4u l=1u ng=2

* matched group load
XMD NA NA VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XM1 OUT NA VSS VSS sg13_hv_nmos w=2u l=1u ng=2

* devices
XMT TAIL PB VDD VDD sg13_hv_pmos w=6u l=2u ng=3
XMS PB PB VSS VSS sg13_hv_nmos w=1u l=4u ng=1
.ends block
"""


def with_block(change=lambda data: None):
    """The project's entries with the block case's entries after them, changed."""
    data = copy.deepcopy(DATA)
    for key in ("cell", "group", "device"):
        data.setdefault(key, []).extend(copy.deepcopy(BLOCK[key]))
    change(data)
    return data


def block_group(data, name):
    return next(entry for entry in data["group"] if entry["cell"] == "block" and entry["name"] == name)


def block_cell(data):
    return next(entry for entry in data["cell"] if entry["name"] == "block")


def lone(data, name):
    return next(entry for entry in data["device"] if entry["name"] == name and entry["cell"] == "block")


def test_block_cell_reads():
    cell = sizing.load(CASES / "block.toml")["block"]
    assert (cell["generator"], cell["nets"], cell["drawn"]) == ("bias_gen", ["TAIL", "NA"], False)
    assert [(g["name"], g["kind"]) for g in cell["groups"]] == [("input", "pair"), ("load", "mirror")]
    assert [device["b"] for device in cell["groups"][0]["devices"]] == ["REF", "REF"]
    assert [(device["name"], device["w"], device["l"]) for device in cell["devices"]] == [("MT", 6.0, 2.0), ("MS", 1.0, 4.0)]


def test_block_cell_writes_groups_then_devices():
    assert netlist.render(sizing.load(CASES / "block.toml")["block"]) == BLOCK_NETLIST


def test_block_cell_beside_the_project_cells_reads():
    cells = sizing.check(with_block())
    assert cells["block"]["devices"][0]["name"] == "MT"
    assert all(cell["drawn"] == (name not in UNDRAWN) for name, cell in cells.items())


@pytest.mark.parametrize("change", [
    lambda d: group(d, "mirror_n").update(kind="mirror"),
    lambda d: group(d, "binary_p").update(kind="binary"),
    lambda d: group(d, "loop_n").update(kind="pair"),
    lambda d: block_cell(d).update(drawn=True),
    lambda d: block_cell(d).update(nets=["NA", "TAIL", "SPARE"]),
    lambda d: lone(d, "MS").update(b="VSS", s="VSS", d="OUT"),
    lambda d: [device.update(b="INP") for device in block_group(d, "input")["devices"]],
])
def test_block_variant_loads(change):
    sizing.check(with_block(change))


@pytest.mark.parametrize("change, message", [
    # kinds
    (lambda d: block_group(d, "input").pop("kind"),                       "group input: missing 'kind'"),
    (lambda d: block_group(d, "input").update(kind="ladder"),             "group input: unknown kind 'ladder'"),
    (lambda d: block_group(d, "input").update(kind=["pair"]),             "group input: unknown kind"),
    (lambda d: group(d, "test_n").update(kind="mirror"),                  "group test_n: kind 'mirror' disagrees with its cell's generator cc_pair"),
    (lambda d: group(d, "loop_p").update(kind="triode"),                  "group loop_p: kind 'triode' disagrees"),
    (lambda d: block_group(d, "input").update(kind="mirror"),             "group input: the devices of a mirror share one gate net"),
    (lambda d: block_group(d, "load").update(kind="pair"),                "group load: both devices have an odd finger count"),
    (lambda d: block_group(d, "input").update(kind="triode"),             "group input: a triode pair is nmos"),
    (lambda d: block_group(d, "load").update(kind="binary"),              "group load: the outputs of an array hold 1, 1, 2, 4"),
    (lambda d: block_group(d, "input")["devices"].append({"name": "MC", "fingers": 2, "d": "PB", "g": "INP", "s": "TAIL", "b": "REF"}),
                                                                          "group input: a matched pair holds exactly two devices, not 3"),

    # lone devices
    (lambda d: lone(d, "MT").update(cell="nowhere"),                      "device MT: its cell 'nowhere' is not declared"),
    (lambda d: lone(d, "MT").update(cell="cc_pair_n_test"),               "device MT: its cell cc_pair_n_test is a cc_pair cell"),
    (lambda d: lone(d, "MT").update(cell="cccii_loop"),                   "device MT: its cell cccii_loop is a cccii_loop cell"),
    (lambda d: lone(d, "MT").update(cell="ring_ptap_test"),               "device MT: its cell ring_ptap_test is a guard_ring cell"),
    (lambda d: lone(d, "MT").update(name="MA"),                           "cell block, device MA: the name MA is used twice in block"),
    (lambda d: lone(d, "MS").update(name="MT"),                           "cell block, device MT: the name MT is used twice in block"),
    (lambda d: block_group(d, "load")["devices"][1].update(name="MB"),    "group load, device MB: the name MB is used twice in block"),
    (lambda d: lone(d, "MT").update(type="bjt"),                          "cell block, device MT: type must be nmos or pmos"),
    (lambda d: lone(d, "MT").update(l=0.4),                               "cell block, device MT: l must be at least 0.45 um"),
    (lambda d: lone(d, "MT").update(finger_w=0.29),                       "cell block, device MT: .* finger_w at least 0.3 um"),
    (lambda d: lone(d, "MT").update(fingers=0),                           "cell block, device MT: 'fingers' must be 1 or more"),
    (lambda d: lone(d, "MT").pop("g"),                                    "cell block, device MT: missing 'g'"),
    (lambda d: d.update(device={"name": "MT"}),                           "'device' must be a list of tables"),
    (lambda d: d["device"].append("MT"), f"device {len(DATA['device']) + len(BLOCK['device']) + 1}: not a table"),

    # internal nets
    (lambda d: lone(d, "MT").update(d="NOWHERE"),                         "cell block, device MT: nets NOWHERE are not ports of block"),
    (lambda d: block_group(d, "load")["devices"][1].update(d="NB"),       "group load, device M1: nets NB are not ports of block"),
    (lambda d: block_cell(d).update(nets=["TAIL", "NA", "OUT"]),          "cell block: OUT is declared both as a port and as an internal net"),
    (lambda d: block_cell(d).update(nets=["TAIL", "N A"]),                "cell block: 'nets' holds 'N A', which is not a name"),
    (lambda d: block_cell(d).update(nets=["TAIL", "TAIL"]),               "cell block: 'nets' repeats a name"),
    (lambda d: block_cell(d).update(nets="TAIL"),                         "cell block: 'nets' must be a list of names"),

    # bodies
    (lambda d: block_group(d, "load")["devices"][0].update(b="REF"),      "group load, device MD: the body of an nmos is VSS, not REF; the hv nmos sits in the substrate"),
    (lambda d: lone(d, "MS").update(b="VDD"),                             "cell block, device MS: the body of an nmos is VSS, not VDD"),
    (lambda d: lone(d, "MT").update(b=""),                                "cell block, device MT: 'b' must be a name without spaces"),
    (lambda d: lone(d, "MT").update(b="R EF"),                            "cell block, device MT: 'b' must be a name without spaces"),
    (lambda d: block_group(d, "input")["devices"][0].update(b=3),         "group input, device MA: 'b' must be a name without spaces"),
    (lambda d: lone(d, "MT").update(b="NWELL"),                           "cell block, device MT: nets NWELL are not ports of block"),
    (lambda d: block_group(d, "input")["devices"][1].update(b="VDD"),     "group input: a matched row sits in one well .* share one body net"),
    (lambda d: devices(d, "test_p")[0].update(b="S"),                     "group test_p, device MA: the body of an pmos is VDD, not S; only a cell of"),

    # drawing and contents
    (lambda d: block_cell(d).update(drawn="no"),                          "cell block: 'drawn' must be true or false, not 'no'"),
    (lambda d: block_cell(d).update(drawn=0),                             "cell block: 'drawn' must be true or false, not 0"),
    (lambda d: [d.update(group=d["group"][:-2]), d.pop("device")],        "cell block: its generator bias_gen needs a matched group or a device"),
])
def test_bad_block_entry_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(with_block(change))


def test_block_cell_of_devices_alone_reads():
    data = with_block(lambda d: d.update(group=d["group"][:-2]))
    cell = sizing.check(data)["block"]
    assert cell["groups"] == [] and [device["name"] for device in cell["devices"]] == ["MT", "MS"]
    assert netlist.render(cell).splitlines()[4:7] == [
        "XMT TAIL PB VDD VDD sg13_hv_pmos w=6u l=2u ng=3",
        "XMS PB PB VSS VSS sg13_hv_nmos w=1u l=4u ng=1",
        ".ends block",
    ]


# ---------------------------------------------------- schematic-only cells --

RING_CASE = (CASES / "ring_case.toml").read_text()


def undrawn_sizing(tmp_path):
    """A sizing file of the ring case and the undrawn block, beside the case's GDS."""
    path = tmp_path / "sizing.toml"
    path.write_text((CASES / "block.toml").read_text() + "\n" + RING_CASE)
    ring_cases.single(tmp_path / "case.gds", "case")
    return str(path)


def test_layout_leaves_out_undrawn_cells():
    cells = sizing.check(with_block())
    names, notes = layout.selection(cells, [])
    drawn = [name for name in cells if name not in UNDRAWN]
    # a cell of placed blocks comes after every cell it could place
    assert "block" not in names and names == sorted(drawn, key=lambda name: bool(cells[name].get("instances")))
    assert names[-1] == "ccia"
    assert notes == [f"layout: {name} is schematic only (drawn = false), so no GDS is written"
                     for name in cells if name in UNDRAWN]


def test_layout_draws_the_wanted_cells():
    cells = sizing.check(with_block())
    assert layout.selection(cells, ["cccii_loop", "mirror_n_test"]) == (["cccii_loop", "mirror_n_test"], [])


@pytest.mark.parametrize("wanted, message", [
    (["cccii_loop", "block"], "layout: block is schematic only \\(drawn = false\\), so it has no layout to write"),
    (["nowhere"],             "layout: no cell nowhere in the sizing file"),
])
def test_layout_refuses_a_wanted_cell_it_cannot_draw(wanted, message):
    with pytest.raises(SystemExit, match=message):
        layout.selection(sizing.check(with_block()), wanted)


@pytest.mark.parametrize("main, tag, passed", [
    (guard_ring.main, "guard ring", "case: pass, ptap ring around 1 gate"),
    (centroid.main,   "centroid",   "case: no matched group"),
])
def test_checks_skip_undrawn_cells_by_default(tmp_path, capsys, main, tag, passed):
    assert main(["--gds", str(tmp_path), "--sizing", undrawn_sizing(tmp_path)]) == 0
    assert capsys.readouterr().out == f"block: not checked, it has no layout (schematic only, drawn = false)\n{passed}\n"


@pytest.mark.parametrize("main, tag", [(guard_ring.main, "guard ring"), (centroid.main, "centroid"), (rules.main, "rules")])
def test_checks_fail_on_a_named_undrawn_cell(tmp_path, capsys, main, tag):
    assert main(["--gds", str(tmp_path), "--sizing", undrawn_sizing(tmp_path), "--cells", "block"]) == 1
    out = capsys.readouterr().out
    assert f"{tag}: block: schematic only (drawn = false), so there is no layout to check\n" in out
    assert f"{tag}: 1 failure in 1 listed cell\n" in out


def test_checks_fail_when_every_cell_is_undrawn(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text((CASES / "block.toml").read_text())
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", str(path)]) == 1
    assert "guard ring: no cells to check" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["fingers", "finger_w", "l"])
def test_lone_device_without_a_size_fails(key):
    with pytest.raises(sizing.SizingError, match=f"device MT: missing '{key}'"):
        sizing.check(with_block(lambda d: lone(d, "MT").pop(key)))


# -------------------------------------------------------------- top cell --

AMPLIFIER_INSTANCES = """
* instances
XC1 VDD VSS INP X OUTP PB NB cccii
XC2 VDD VSS INN X OUTN PB NB cccii
XR OUTP OUTN REF VC VSS active_res
XB VDD VSS REF PD CODE0 CODE1 CODE2 CODE3 NB PB bias_gen
.ends ccia
"""


def instance(data, name):
    return next(entry for entry in data["instance"] if entry["name"] == name)


def top_cell(data):
    return next(entry for entry in data["cell"] if entry["name"] == "ccia")


def test_amplifier_is_written_from_its_instances():
    cell = sizing.check(DATA)["ccia"]
    assert [entry["of"] for entry in cell["instances"]] == ["cccii", "cccii", "active_res", "bias_gen"]
    assert netlist.render(cell).endswith(AMPLIFIER_INSTANCES)


@pytest.mark.parametrize("change, message", [
    (lambda d: instance(d, "C2").update(m=2),                     "cell ccia, instance C2: no m on an instance of a project cell; repeat the instance"),
    (lambda d: instance(d, "C2")["nets"].pop("X"),                "cell ccia, instance C2: the ports of cccii must each be tied once; untied X"),
    (lambda d: instance(d, "C2")["nets"].update(W="X"),           "cell ccia, instance C2: .*; not ports of cccii: W"),
    (lambda d: instance(d, "R")["nets"].update(VC="GATE"),        "cell ccia, instance R: net GATE is neither a port nor a net of ccia"),
    (lambda d: instance(d, "R")["nets"].update(VC="V C"),         "cell ccia, instance R: port VC is tied to 'V C', which is not a name"),
    (lambda d: instance(d, "R")["nets"].update(VC=3),             "cell ccia, instance R: port VC is tied to 3, which is not a name"),
    (lambda d: instance(d, "C2").update(name="C1"),               "cell ccia, instance C1: the name C1 is used twice in ccia"),
    (lambda d: instance(d, "C2").update(of="ccia"),               "cell ccia, instance C2: 'ccia' is not a cell that can be placed here"),
    (lambda d: instance(d, "C2").update(of="nothing"),            "cell ccia, instance C2: 'nothing' is not a cell that can be placed here"),
    (lambda d: instance(d, "C2").update(cell="cccii"),            "instance C2: its cell cccii is a cccii cell, and instances belong only to a cell of ccia"),
    (lambda d: instance(d, "C2").update(cell="nokit"),            "instance C2: its cell 'nokit' is not declared"),
    (lambda d: instance(d, "B").pop("nets"),                      "cell ccia, instance B: "),
    (lambda d: d["instance"].append("XB"),                        "instance 5: not a table"),
    (lambda d: d.pop("instance"),                                 "cell ccia: a ccia cell holds instances of other cells alone"),
])
def test_bad_instance_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(edited(change))
