# ---------------------------------------------------------------------------
# test_blocks_layout.py   what the block generators draw and refuse
# ---------------------------------------------------------------------------

import copy
import json
import os
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from potwell import sizing
from potwell.blocks import active_res, cccii
from potwell.primitives import kit

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CELLS = sizing.load()
D     = cccii.DUMMY

# draws one conveyor spec, read from JSON, under klayout -zz
DRIVER = """
import json, sys
sys.path.insert(0, root)
from potwell.blocks import cccii
from potwell.primitives import kit
layout = kit.new_layout()
cccii.build(layout, json.load(open(spec)))
layout.write(out)
"""


def conveyor(change=lambda spec: None):
    spec = copy.deepcopy(CELLS["cccii"])
    change(spec)
    return spec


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


def build_conveyor(tmp_path, change):
    """The conveyor drawn by klayout from a changed spec, read back."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on the PATH, so the conveyor cannot be built")
    kit_folder = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit_folder.is_dir():
        pytest.fail(f"no kit klayout folder at {kit_folder}: set PDK_ROOT")
    spec, script, out = tmp_path / "spec.json", tmp_path / "draw.py", tmp_path / "cccii.gds"
    spec.write_text(json.dumps(conveyor(change)))
    script.write_text(DRIVER)
    done = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"spec={spec}",
                           "-rd", f"out={out}"], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(kit_folder), TMPDIR=str(tmp_path)))
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def fingers(layout):
    """Gates, dummies included, of each row cell under the conveyor."""
    top = layout.cell("cccii")
    rows = {}
    for index in top.each_child_cell():
        child = layout.cell(index)
        rows[child.name] = sum(1 for inst in child.each_inst()
                               if layout.cell(inst.cell_index).name.startswith(("nmosHV", "pmosHV")))
    return {name: count for name, count in rows.items() if name.startswith("cccii_")}


def test_conveyor_builds_without_a_lone_device(tmp_path):
    assert fingers(build_conveyor(tmp_path, lone_removed)) == {
        "cccii_MSNK": 8, "cccii_z_bottom": 6, "cccii_conveyor_n": 6, "cccii_conveyor_p": 18, "cccii_z_top": 6}


def test_conveyor_builds_without_one_device_of_a_pair(tmp_path):
    assert fingers(build_conveyor(tmp_path, pair_device_removed)) == {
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
