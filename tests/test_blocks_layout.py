# ---------------------------------------------------------------------------
# test_blocks_layout.py   what the block generators draw and refuse
# ---------------------------------------------------------------------------

import copy
import json
import os
import pathlib
import subprocess

import klayout.db as db
import pytest

from potwell import sizing
from potwell.blocks import active_res, bias_gen, cccii, stack
from potwell.primitives import kit, row

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CELLS = sizing.load()
D     = cccii.DUMMY

# draws one block's spec, read from JSON, under klayout -zz
DRIVER = """
import importlib, json, sys
sys.path.insert(0, root)
from potwell.primitives import kit, row
block = importlib.import_module("potwell.blocks." + module)
layout = kit.new_layout()
block.build(layout, json.load(open(spec)))
layout.write(out)
"""


def changed(name, change):
    """A copy of a cell's spec with a change made to it."""
    spec = copy.deepcopy(CELLS[name])
    change(spec)
    return spec


def conveyor(change=lambda spec: None):
    return changed("cccii", change)


def group(spec, name):
    return next(entry for entry in spec["groups"] if entry["name"] == name)


def test_conveyor_rows_in_order():
    rows = cccii.rows_of(conveyor())
    assert [entry[0]["name"] for entry in rows] == list(cccii.ROWS)
    # the lone ISS sink is one row of its six fingers between two dummies
    group_, order, width = rows[0]
    assert order == [-1, 0, 0, 0, 0, 0, 0, -1] and width == 5.0


@pytest.mark.parametrize("change, message", [
    (lambda s: group(s, "conveyor_n").update(finger_w=5.005),
     "cccii, conveyor_n: finger width 5.005 um is not on the 10 nm grid"),
    (lambda s: [d.update(fingers=f) for d, f in zip(group(s, "conveyor_n")["devices"], (3, 1))],
     "cccii, conveyor_n: fingers 3 and 1 are both odd"),
    (lambda s: [group(s, "z_bottom").update(finger_w=0.5)] +
               [d.update(fingers=1) for d in group(s, "z_bottom")["devices"]] +
               [group(s, "z_bottom")["devices"].append(dict(group(s, "z_bottom")["devices"][1], name="MZB3", d="W"))],
     "cccii, z_bottom: .*cannot be split into two"),
    (lambda s: s["devices"][0].update(finger_w=4.999),
     "cccii, MSRC: finger width 4.999 um is not on the 10 nm grid"),
    (lambda s: s["groups"].append(dict(s["groups"][0], name="z_spare")),
     "cccii: the conveyor draws the rows .*; not drawn z_spare"),
    (lambda s: group(s, "conveyor_n").update(kind="binary"),
     "cccii, conveyor_n: the conveyor draws no binary group"),
    (lambda s: s.update(groups=[], devices=[]),
     "cccii: the sizing file holds none of the rows"),
])
def test_conveyor_refuses_what_it_cannot_draw(change, message):
    with pytest.raises(ValueError, match=message):
        cccii.rows_of(conveyor(change))


# ----------------------------------------------------------- removed devices --

def lone_removed(spec):
    spec["devices"] = [device for device in spec["devices"] if device["name"] != "MSRC"]


def pair_device_removed(spec):
    pmos = group(spec, "conveyor_p")
    pmos["devices"] = [device for device in pmos["devices"] if device["name"] != "M5"]


def test_conveyor_leaves_out_a_removed_row():
    names = [entry[0]["name"] for entry in cccii.rows_of(conveyor(lone_removed))]
    assert names == ["MSNK", "z_bottom", "conveyor_n", "conveyor_p", "z_top"]
    names = [entry[0]["name"] for entry in cccii.rows_of(conveyor(lambda s: s["groups"].pop(0)))]
    assert names == ["MSNK", "z_bottom", "conveyor_n", "conveyor_p", "MSRC"]


def test_conveyor_draws_what_remains_of_a_pair():
    rows = {entry[0]["name"]: entry for entry in cccii.rows_of(conveyor(pair_device_removed))}
    group_, order, width = rows["conveyor_p"]
    assert [device["name"] for device in group_["devices"]] == ["M6"]
    assert order == [D] + [0] * 8 + [D] and width == 5.0
    # a mirror left with one device is one run of its fingers too
    rows = {entry[0]["name"]: entry for entry in
            cccii.rows_of(conveyor(lambda s: group(s, "z_top")["devices"].pop(0)))}
    assert rows["z_top"][1] == [D, 0, 0, D] and rows["z_top"][2] == 10.0


def draw_cell(tmp_path, spec, module, kit_klayout):
    """A block drawn by klayout from a spec file, read back."""
    klayout, kit_folder = kit_klayout
    script, out = tmp_path / "draw.py", tmp_path / f"{module}.gds"
    script.write_text(DRIVER)
    done = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"spec={spec}",
                           "-rd", f"module={module}", "-rd", f"out={out}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(kit_folder), TMPDIR=str(tmp_path)))
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def build_conveyor(tmp_path, change, kit_klayout):
    """The conveyor drawn by klayout from a changed spec, read back."""
    spec = tmp_path / "spec.json"
    spec.write_text(json.dumps(conveyor(change)))
    return draw_cell(tmp_path, spec, "cccii", kit_klayout)


def fingers(layout, name="cccii"):
    """Gates, dummies included, of each row cell under a block."""
    top = layout.cell(name)
    rows = {}
    for index in top.each_child_cell():
        child = layout.cell(index)
        rows[child.name] = sum(1 for inst in child.each_inst()
                               if layout.cell(inst.cell_index).name.startswith(("nmosHV", "pmosHV")))
    return {row: count for row, count in rows.items() if row.startswith(name + "_")}


def test_conveyor_builds_without_a_lone_device(tmp_path, kit_klayout):
    assert fingers(build_conveyor(tmp_path, lone_removed, kit_klayout)) == {
        "cccii_MSNK": 8, "cccii_z_bottom": 6, "cccii_conveyor_n": 6, "cccii_conveyor_p": 18, "cccii_z_top": 6}


def test_conveyor_builds_without_one_device_of_a_pair(tmp_path, kit_klayout):
    assert fingers(build_conveyor(tmp_path, pair_device_removed, kit_klayout)) == {
        "cccii_MSNK": 8, "cccii_z_bottom": 6, "cccii_conveyor_n": 6, "cccii_conveyor_p": 10, "cccii_z_top": 6,
        "cccii_MSRC": 4}


def test_resistor_refuses_an_off_grid_finger_before_drawing():
    spec = copy.deepcopy(CELLS["active_res"])
    spec["groups"][0]["finger_w"] = 0.305
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="active_res, resistor: finger width 0.305 um is not on the 10 nm grid"):
        active_res.build(layout, spec)
    # nothing below the top cell was drawn
    assert [cell.name for cell in layout.each_cell()] == ["active_res"]


def test_grid_width_both_sides_of_the_grid():
    assert kit.grid_width(0.31) == 0.31
    for bad in (0.315, 0.0, -0.3, True, "0.3"):
        with pytest.raises(ValueError):
            kit.grid_width(bad)


# ---------------------------------------------------------- bias generator --

def generator(change=lambda spec: None):
    return changed("bias_gen", change)


def device(spec, name):
    return next(entry for entry in spec["devices"] if entry["name"] == name)


def test_bias_generator_rows_in_order():
    names = [entry[0]["name"] for entry in bias_gen.rows_of(generator())]
    expected = []
    for name, members in bias_gen.ROWS.items():
        expected += [f"{name}_1", f"{name}_2"] if isinstance(members, int) else [name]
    assert names == expected
    # the code switches are one row of four lone fingers between two dummies
    group_, order, width = bias_gen.rows_of(generator())[0]
    assert [d["name"] for d in group_["devices"]] == ["SW0", "SW1", "SW2", "SW3"]
    assert order == [D, 0, 1, 2, 3, D] and width == 1.0


def test_folded_array_keeps_every_centroid():
    rows = {entry[0]["name"]: entry for entry in bias_gen.rows_of(generator())}
    first, second = rows["dac_1"][1], rows["dac_2"][1]
    assert len(first) == len(second) and first[0] == first[-1] == D
    assert rows["dac_1"][2] == 1.0   # each 2 um unit drawn as two fingers of 1 um
    devices = rows["dac_1"][0]["devices"]
    centres = set()
    for index, entry in enumerate(devices):
        places = [x for order in (first, second) for x, slot in enumerate(order) if slot == index]
        assert len(places) == 2 * entry["fingers"]
        centres.add(sum(places) / len(places))
    assert centres == {(len(first) - 1) / 2}


@pytest.mark.parametrize("order, message", [
    ([D, 0, 1, 1, 0, 1, D], "not mirror-symmetric"),
    ([D, 0, 1, 0, 1, D], "not mirror-symmetric"),
    ([D, 1, 0, 1, 0, D], "not mirror-symmetric"),
])
def test_fold_refuses_an_order_without_a_mirror(order, message):
    with pytest.raises(ValueError, match=message):
        stack.folded({"dummies": 1}, order, 2)


def test_fold_into_other_than_two_rows_is_refused():
    with pytest.raises(ValueError, match="folds into 2 rows, not 3"):
        stack.folded({"dummies": 1}, [D, 0, 1, 1, 0, D], 3)


@pytest.mark.parametrize("change, message", [
    (lambda s: group(s, "reference_n").update(finger_w=5.005),
     "bias_gen, reference_n: finger width 5.005 um is not on the 10 nm grid"),
    (lambda s: device(s, "SW2").update(finger_w=0.995),
     "bias_gen, code_switches: .*SW2 differs from SW0"),
    (lambda s: [d.update(b="SB") for d in group(s, "reference_p")["devices"]],
     "bias_gen, reference_p: the well net SB is not a port of the block"),
    (lambda s: group(s, "reference_p")["devices"][1].update(b="VDD"),
     "bias_gen, reference_p: the devices of one row share one body, not REF, VDD"),
    (lambda s: [d.update(fingers=f) for d, f in zip(group(s, "reference_p")["devices"], (3, 1))],
     "bias_gen, reference_p: fingers 3 and 1 are both odd"),
    (lambda s: s["devices"].append(dict(device(s, "SW0"), name="SW4")),
     "bias_gen: the bias generator draws the rows .*; not drawn SW4"),
    (lambda s: group(s, "dac").update(kind="triode"),
     "bias_gen, dac: the bias generator draws no triode group"),
    (lambda s: s.update(groups=[], devices=[]),
     "bias_gen: the sizing file holds none of the rows"),
])
def test_bias_generator_refuses_what_it_cannot_draw(change, message):
    with pytest.raises(ValueError, match=message):
        bias_gen.rows_of(generator(change))


def test_bias_generator_refuses_before_drawing():
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="bias_gen, reference_p: the well net SB"):
        bias_gen.build(layout, generator(lambda s: [d.update(b="SB") for d in group(s, "reference_p")["devices"]]))
    assert [cell.name for cell in layout.each_cell()] == ["bias_gen"]


def startup_removed(spec):
    spec["devices"] = [entry for entry in spec["devices"] if entry["name"] not in ("MS", "MK")]


def test_bias_generator_leaves_out_the_removed_start_up():
    rows = {entry[0]["name"]: entry[0] for entry in bias_gen.rows_of(generator(startup_removed))}
    assert "kick" not in rows and "kick_n" in rows
    # the cascode stays in the row of long fingers that it shared with MS
    assert [device["name"] for device in rows["long_n"]["devices"]] == ["MNC"]


def test_bias_generator_leaves_out_the_row_of_long_fingers_without_both():
    def both_removed(spec):
        spec["devices"] = [entry for entry in spec["devices"] if entry["name"] not in ("MS", "MNC")]
    names = [entry[0]["name"] for entry in bias_gen.rows_of(generator(both_removed))]
    assert "long_n" not in names and "MRB" in names


def test_bias_generator_builds_without_its_start_up(tmp_path, kit_klayout):
    spec = tmp_path / "spec.json"
    spec.write_text(json.dumps(generator(startup_removed)))
    layout = draw_cell(tmp_path, spec, "bias_gen", kit_klayout)
    counts = fingers(layout, "bias_gen")
    assert counts["bias_gen_long_n"] == 7 and "bias_gen_kick" not in counts
    assert counts["bias_gen_kick_n"] == 4 and counts["bias_gen_dac_1"] == counts["bias_gen_dac_2"] == 23


def test_reference_row_ties_its_sources_at_ref_to_its_ring():
    pair = group(generator(), "reference_p")
    assert row.body_of(pair) == "REF"
    # MP1's source at REF goes to the ring; MP2's source SB and drain NG need tracks
    assert row.nets(pair) == (["PG"], ["SB", "NG"])


def test_nmos_row_off_the_substrate_is_refused():
    sink = dict(device(generator(), "MQN"), b="REF")
    with pytest.raises(ValueError, match="an nmos row sits in the substrate at VSS, not REF"):
        row.body_of(stack.lone_group("MQN", [sink]))
