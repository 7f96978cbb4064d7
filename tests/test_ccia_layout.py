# ---------------------------------------------------------------------------
# test_ccia_layout.py   what the amplifier generator places, wires and refuses
# ---------------------------------------------------------------------------

import copy
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from potwell import sizing
from potwell.blocks import ccia
from potwell.primitives import kit

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CELLS  = sizing.load()
BLOCKS = ("cccii", "active_res", "bias_gen")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The drawn blocks' GDS, copied from a fresh make gds."""
    done = subprocess.run(["make", "gds"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make gds failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folder = tmp_path_factory.mktemp("gds")
    for block in BLOCKS + ("ccia",):
        shutil.copy(ROOT / "build" / "gds" / f"{block}.gds", folder)
    return folder


def amplifier(folder):
    """The amplifier as make gds drew it under KLayout, which loads the kit's ring cells."""
    layout = db.Layout()
    layout.read(str(folder / "ccia.gds"))
    return layout, layout.cell("ccia")


def build(folder, cells=CELLS):
    """The generator in this process, where the kit's ring cells do not load; a refusal comes before them."""
    layout = kit.new_layout()
    return layout, ccia.build(layout, cells["ccia"], folder, cells)


def top_labels(cell):
    found = {}
    for metal in ccia.LABELS:
        layer = cell.layout().find_layer(*kit.LAYERS[metal + ".text"])
        if layer is None:
            continue
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                found[shape.text_string] = metal
    return found


def fake_block(folder, name, labels):
    """A block GDS of one Metal3 bar with the given labels on it."""
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    kit.box(cell, "Metal3", 0, 0, 10, 0.3)
    text_layer = layout.layer(*kit.LAYERS["Metal3.text"])
    for text, x in labels:
        cell.shapes(text_layer).insert(db.DText(text, x, 0.15))
    layout.write(str(pathlib.Path(folder) / f"{name}.gds"))


# ----------------------------------------------------------------- drawing --

def test_amplifier_places_every_block_and_labels_every_pin(drawn):
    layout, cell = amplifier(drawn)
    names = sorted(inst.cell.name for inst in cell.each_inst() if inst.cell.name in BLOCKS)
    assert names == ["active_res", "bias_gen", "cccii", "cccii"]
    labels = top_labels(cell)
    assert set(CELLS["ccia"]["ports"]) - {"VSS"} <= set(labels)
    assert labels["VDD"] == "Metal2" and labels["OUTP"] == "Metal3"


def test_outputs_are_labelled_on_the_triode_pair(drawn):
    layout, cell = amplifier(drawn)
    resistor = [inst for inst in cell.each_inst() if inst.cell.name == "active_res"][0].dbbox()
    layer = layout.find_layer(*kit.LAYERS["Metal3.text"])
    for shape in cell.shapes(layer).each():
        if shape.is_text() and shape.text_string in ("OUTP", "OUTN", "VC"):
            assert resistor.contains(db.DPoint(shape.text_dpos.x, shape.text_dpos.y)), shape.text_string


def test_conveyors_are_mirrored_about_the_axis(drawn):
    layout, cell = amplifier(drawn)
    conveyors = sorted((inst.dbbox() for inst in cell.each_inst() if inst.cell.name == "cccii"),
                       key=lambda box: box.left)
    bias = [inst for inst in cell.each_inst() if inst.cell.name == "bias_gen"][0].dbbox()
    axis = (bias.left + bias.right) / 2
    assert conveyors[0].right < axis < conveyors[1].left
    assert abs((conveyors[0].left + conveyors[1].right) / 2 - axis) < 1e-3
    assert conveyors[0].bottom > bias.top


# ----------------------------------------------------------------- refusals --

def test_missing_block_fails_naming_it(drawn, tmp_path):
    for block in ("cccii", "active_res"):
        shutil.copy(drawn / f"{block}.gds", tmp_path)
    with pytest.raises(ValueError, match="block cell bias_gen is missing"):
        build(tmp_path)


def test_unwired_block_port_fails_naming_it(drawn):
    cells = copy.deepcopy(CELLS)
    cells["ccia"]["instances"][0]["nets"][4] = ""
    with pytest.raises(ValueError, match="instance C1 leaves ports of cccii unwired: Z"):
        build(drawn, cells)


def test_short_net_list_fails(drawn):
    cells = copy.deepcopy(CELLS)
    cells["ccia"]["instances"][2]["nets"] = cells["ccia"]["instances"][2]["nets"][:-1]
    with pytest.raises(ValueError, match="instance R leaves ports of active_res unwired"):
        build(drawn, cells)


def test_block_that_labels_no_port_fails(drawn, tmp_path):
    for block in ("cccii", "bias_gen"):
        shutil.copy(drawn / f"{block}.gds", tmp_path)
    fake_block(tmp_path, "active_res", [("OUTP", 1.0), ("OUTN", 3.0)])
    with pytest.raises(ValueError, match="active_res labels no port REF, VC$"):
        build(tmp_path)


def test_block_without_a_vss_label_is_still_read(tmp_path):
    fake_block(tmp_path, "active_res", [("OUTP", 1.0), ("OUTN", 3.0), ("REF", 5.0), ("VC", 7.0)])
    layout = kit.new_layout()
    cell, box, labels = ccia.read_block(layout, tmp_path, "active_res", CELLS["active_res"]["ports"])
    assert sorted(labels) == ["OUTN", "OUTP", "REF", "VC"]


def test_label_on_no_metal_fails(drawn, tmp_path):
    for block in ("cccii", "bias_gen"):
        shutil.copy(drawn / f"{block}.gds", tmp_path)
    fake_block(tmp_path, "active_res", [("OUTP", 1.0), ("OUTN", 3.0), ("REF", 5.0), ("VC", 7.0),
                                        ("VSS", 12.0)])
    with pytest.raises(ValueError, match="label VSS of active_res lies on no Metal3"):
        build(tmp_path)


# ------------------------------------------------------------------ wiring --

@pytest.mark.parametrize("gap, meets", [(0.69, True), (0.71, False)])
def test_crossing_just_either_side_of_the_space_in_both_orders(gap, meets):
    first, second = (10.0, 0.0, 5.0, "A"), (10.0 + gap, 0.0, 5.0, "B")
    assert ccia.crossing(first, second, ccia.TRACK_SPACE) is meets
    assert ccia.crossing(second, first, ccia.TRACK_SPACE) is meets


@pytest.mark.parametrize("offset, meets", [(5.69, True), (5.71, False)])
def test_crossing_ends_just_either_side_of_the_space(offset, meets):
    first, second = (10.0, 0.0, 5.0, "A"), (10.0, offset, offset + 5.0, "B")
    assert ccia.crossing(first, second, ccia.TRACK_SPACE) is meets
    assert ccia.crossing(second, first, ccia.TRACK_SPACE) is meets


def pad(instance, net, x, y):
    return ccia.Port(instance, net, "Metal3", x, y, db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))


def metal5_tracks(cell):
    layer = cell.layout().find_layer(*kit.LAYERS["Metal5"])
    boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layer)).merged().each()]
    return sorted(round(box.center().y * cell.layout().dbu, 3) for box in boxes if box.width() > 1000)


def test_a_track_that_meets_another_moves_clear_of_it():
    layout = kit.new_layout()
    cell = layout.create_cell("t")
    nets = {"A": [pad("C1", "A", 0.0, 10.0), pad("C2", "A", 20.0, 10.0)],
            "B": [pad("C1", "B", 5.0, 10.5), pad("C2", "B", 15.0, 10.5)]}
    ccia.route(cell, nets)
    assert metal5_tracks(cell) == [10.0, 11.2]


def test_free_track_takes_the_nearer_side_and_gives_up_after_its_steps():
    tracks = [(10.0, 0.0, 20.0, "A")]
    assert ccia.free_track("B", 10.3, 5.0, 15.0, tracks) == pytest.approx(11.0)
    assert ccia.free_track("B", 9.7, 5.0, 15.0, tracks) == pytest.approx(9.0)
    assert ccia.free_track("B", 30.0, 5.0, 15.0, tracks) == 30.0
    crowded = [(10.0 + 0.7 * step, 0.0, 20.0, "A") for step in range(-25, 26)]
    with pytest.raises(ValueError, match="no free Metal5 track for B"):
        ccia.free_track("B", 10.0, 5.0, 15.0, crowded)


def test_route_refuses_two_risers_too_close():
    layout = kit.new_layout()
    cell = layout.create_cell("t")
    strap = ccia.Port("C1", "B", "Metal3", 0.3, 15.0, db.DBox(0.15, 0.0, 0.45, 20.0))
    nets = {"A": [pad("C1", "A", 0.0, 10.0), pad("C2", "A", 20.0, 10.0)],
            "B": [pad("R", "B", 10.0, 10.2), strap]}
    with pytest.raises(ValueError, match="Metal4 risers of A and B come closer than 0.7"):
        ccia.route(cell, nets)


def test_track_sits_on_the_first_pad_else_the_first_label():
    pad = ccia.Port("R", "N", "Metal3", 0.0, 4.0, db.DBox(0, 3.9, 0.3, 4.2))
    strap = ccia.Port("C1", "N", "Metal3", 5.0, 8.0, db.DBox(5, 1.0, 5.3, 20.0))
    assert ccia.track_of([strap, pad]) == 4.0
    assert ccia.track_of([strap]) == 8.0
    assert strap.reaches(4.0) and not pad.reaches(8.0)
