# ---------------------------------------------------------------------------
# test_blocks_layout.py   the block generators refuse what they cannot draw
# ---------------------------------------------------------------------------

import copy

import pytest

from potwell import sizing
from potwell.blocks import active_res, cccii
from potwell.primitives import kit

CELLS = sizing.load()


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
    (lambda s: s["groups"].pop(0),
     "cccii: the conveyor draws the rows .*; missing z_top"),
])
def test_conveyor_refuses_what_it_cannot_draw(change, message):
    with pytest.raises(ValueError, match=message):
        cccii.rows_of(conveyor(change))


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
