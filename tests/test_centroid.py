# ---------------------------------------------------------------------------
# test_centroid.py   centroid and dummy edge check of matched groups
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from cases import centroid_cases as cases
from potwell.checks import centroid

ROOT  = pathlib.Path(__file__).resolve().parents[1]
NETS  = cases.NETS
P     = cases.PITCH
TOL   = centroid.TOLERANCE


def run(tmp_path, rows, spec, kind="nmos", extra=None):
    """Draw the rows into a cell named as the spec, and check it."""
    path = cases.write(tmp_path / f"{spec['name']}.gds", spec["name"], rows, kind, extra)
    return centroid.check_cell(path, spec)


def line(order, **more):
    return dict(order=order, nets=NETS, **more)


# -------------------------------------------------------------- good pairs --

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_good_pair_passes(tmp_path, kind):
    summary, failures = run(tmp_path, [line("DABBAD")], cases.pair(kind=kind), kind)
    assert failures == []
    assert summary == ["pair/g: centroid offset 0.000 um, dummies 1|1: pass"]


def test_uneven_pair_passes(tmp_path):
    summary, failures = run(tmp_path, [line("DBABBABD")], cases.pair(fingers=(2, 4)))
    assert failures == [] and summary[0].endswith("pass")


def test_labels_on_upper_metals_name_nets(tmp_path):
    summary, failures = run(tmp_path, [line("DABBAD", metal="Metal3")], cases.pair())
    assert failures == []
    summary, failures = run(tmp_path, [line("DABBAD", metal="Metal2")], cases.pair())
    assert failures == []


def test_source_and_drain_swapped_still_assign(tmp_path):
    nets = dict(NETS, A=("GA", "DA", "SA"))
    summary, failures = run(tmp_path, [dict(order="DABBAD", nets=nets)], cases.pair())
    assert failures == []


# ---------------------------------------------------------------- offsets --

def test_offset_matches_hand_calculation(tmp_path):
    # gates at x = 0, 2, 4, 6, 8, 10 um in the order D A B A B D:
    # MA at 2 and 6 gives 4.0, MB at 4 and 8 gives 6.0, so 2.000 um apart
    summary, failures = run(tmp_path, [line("DABABD", pitch=2.0)], cases.pair())
    assert failures == ["centroid: pair/g: MA centroid 2.000 um from MB, beyond 0.010 um"]
    assert summary == ["pair/g: centroid offset 2.000 um, dummies 1|1: fail"]


def test_vertical_offset_matches_hand_calculation(tmp_path):
    # rows at y = 0 and y = 5 um with 2 um wide gates: MA gates centred at
    # y = 1, MB at y = 6, both at x = 1.78 and 3.56, so 5.000 um apart
    rows = [line("DAAD"), line("DBBD", y=5.0)]
    summary, failures = run(tmp_path, rows, cases.pair())
    assert failures == ["centroid: pair/g: MA centroid 5.000 um from MB, beyond 0.010 um"]


@pytest.mark.parametrize("shift, verdict", [(0.022, "fail"), (0.018, "pass")])
def test_offset_just_past_and_inside_tolerance(tmp_path, shift, verdict):
    # one of two MB gates moves by shift, so MB's centroid moves by shift / 2
    summary, failures = run(tmp_path, [line("DABBAD", moves={2: shift})], cases.pair())
    offset = shift / 2
    assert summary == [f"pair/g: centroid offset {offset:.3f} um, dummies 1|1: {verdict}"]
    assert bool(failures) == (offset > TOL)


@pytest.mark.parametrize("moves, worst", [
    ({2: 0.05, 3: 0.10}, "MA centroid 0.050 um from MC"),
    ({2: 0.10, 3: 0.05}, "MA centroid 0.050 um from MB"),
])
def test_worst_pair_of_three_in_both_orders(tmp_path, moves, worst):
    # D A B C C B A D: inner MB gate at 2 and MC gate at 3 move, each device
    # moving by half its shift, MA staying on the centre
    spec = cases.cell("trio", cases.group("g", "trio", [("MA", 2, "A"), ("MB", 2, "B"), ("MC", 2, "C")]))
    summary, failures = run(tmp_path, [line("DABCCBAD", moves=moves)], spec)
    assert failures == [f"centroid: trio/g: {worst}, beyond 0.010 um"]


# ----------------------------------------------------------- broken alone --

@pytest.mark.parametrize("broken", ["first", "second"])
def test_one_pair_broken_alone(tmp_path, broken):
    spec = cases.cell("two", cases.group("first", "two", [("MA", 2, "A"), ("MB", 2, "B")]),
                      cases.group("second", "two", [("MC", 2, "C"), ("ME", 2, "E")]))
    bad, good = "DAABBD", "DABBAD"
    rows = [line(bad if broken == "first" else good),
            line((bad if broken == "second" else good).replace("A", "C").replace("B", "E"), y=6.0)]
    summary, failures = run(tmp_path, rows, spec)
    other = "second" if broken == "first" else "first"
    assert f"two/{other}: centroid offset 0.000 um, dummies 1|1: pass" in summary
    assert len(failures) == 1 and failures[0].startswith(f"centroid: two/{broken}: ")


# -------------------------------------------------------------- multi-row --

def test_two_rows_cross_coupled_pass(tmp_path):
    rows = [line("DABD"), line("DBAD", y=5.0)]
    summary, failures = run(tmp_path, rows, cases.pair())
    assert failures == []
    assert summary == ["pair/g: centroid offset 0.000 um, dummies 1|1 1|1: pass"]


def test_two_rows_not_crossed_fail_in_x(tmp_path):
    rows = [line("DABD"), line("DABD", y=5.0)]
    summary, failures = run(tmp_path, rows, cases.pair())
    assert failures == [f"centroid: pair/g: MA centroid {P:.3f} um from MB, beyond 0.010 um"]


def test_second_row_missing_a_dummy_fails(tmp_path):
    rows = [line("DABD"), line("DBA", y=5.0)]
    summary, failures = run(tmp_path, rows, cases.pair())
    assert failures == ["centroid: pair/g: row 2 ends in 1 dummy on the left and 0 on the right"]


# ---------------------------------------------------------------- dummies --

@pytest.mark.parametrize("order, ends", [("DDABBAD", "2 dummies on the left and 1"), ("DABBADD", "1 dummy on the left and 2")])
def test_unequal_dummy_counts_in_both_orders(tmp_path, order, ends):
    summary, failures = run(tmp_path, [line(order)], cases.pair())
    assert failures == [f"centroid: pair/g: the row ends in {ends} on the right"]


@pytest.mark.parametrize("order, count, declared", [("DDABBADD", "2 dummies", 1), ("ABBA", "0 dummies", 1),
                                                    ("DABBAD", "1 dummy", 0), ("DABBAD", "1 dummy", 2)])
def test_dummy_count_against_declared(tmp_path, order, count, declared):
    spec = cases.pair(dummies=declared)
    summary, failures = run(tmp_path, [line(order)], spec)
    assert failures == [f"centroid: pair/g: the row ends in {count} at each end, declared {declared}"]


@pytest.mark.parametrize("moves, left, right", [
    ({0: -0.011}, "1.791", "1.780"),
    ({5: +0.011}, "1.780", "1.791"),
])
def test_dummy_distance_just_past_tolerance_in_both_orders(tmp_path, moves, left, right):
    # pitch 0.5 gate + 2 x 0.34 diffusion + 0.6 gap = 1.78 um, one dummy 11 nm out
    summary, failures = run(tmp_path, [line("DABBAD", moves=moves)], cases.pair())
    assert failures == [f"centroid: pair/g: the row: dummy 1 lies {left} um from the group on the left "
                        f"and {right} um on the right, beyond 0.010 um"]


@pytest.mark.parametrize("moves", [{0: -0.009}, {5: +0.009}])
def test_dummy_distance_just_inside_tolerance(tmp_path, moves):
    summary, failures = run(tmp_path, [line("DABBAD", moves=moves)], cases.pair())
    assert failures == []


@pytest.mark.parametrize("step, count", [(centroid.REACH * P - 0.01, 1), (centroid.REACH * P + 0.01, 0)])
def test_dummy_reach(tmp_path, step, count):
    # both dummies stand off by step; the group's pitch is P
    moves = {0: P - step, 5: step - P}
    summary, failures = run(tmp_path, [line("DABBAD", moves=moves)], cases.pair())
    assert (failures == []) == (count == 1)
    assert summary[0].endswith(f"dummies {count}|{count}: {'pass' if count else 'fail'}")


def test_foreign_gate_ends_the_dummy_run(tmp_path):
    # C is not a member and not tied as a dummy, so the left end has none
    spec = cases.pair()
    summary, failures = run(tmp_path, [line("DCABBAD")], spec)
    assert failures == ["centroid: pair/g: the row ends in 0 dummies on the left and 1 on the right"]


def test_shorted_nets_leave_the_gate_unassigned(tmp_path):
    # Metal1 across one MA finger joins SA and DA, so that gate carries neither
    short = lambda cell: cases.box(cell, "Metal1", P - 0.45, 0.1, P + 0.45, 0.3)
    summary, failures = run(tmp_path, [line("DABBAD")], cases.pair(), extra=short)
    assert "centroid: pair/g: MA has 1 gate, declared 2 fingers" in failures


def test_gate_tied_to_itself_is_a_dummy(tmp_path):
    nets = dict(NETS, T=("NT", "NT", "NT"))
    summary, failures = run(tmp_path, [dict(order="TABBAT", nets=nets)], cases.pair())
    assert failures == []


@pytest.mark.xfail(strict=False, reason="rows are taken along x only, so a group drawn with "
                                         "horizontal gates is read as one row per gate without dummies")
def test_rotated_pair_passes(tmp_path):
    path = cases.write(tmp_path / "pair.gds", "pair", [line("DABBAD")])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().transform(db.Trans.R90)
    layout.write(str(path))
    summary, failures = centroid.check_cell(path, cases.pair())
    assert failures == []


# ---------------------------------------------------------------- fingers --

def test_extra_gate_fails(tmp_path):
    summary, failures = run(tmp_path, [line("DABBBAD")], cases.pair())
    assert "centroid: pair/g: MB has 3 gates, declared 2 fingers" in failures


def test_halved_fingers_pass(tmp_path):
    # finger_w 2 um drawn as two gates of 1 um each
    summary, failures = run(tmp_path, [line("DAABBBBAAD", w=1.0)], cases.pair())
    assert failures == []


def test_halved_fingers_count_twice(tmp_path):
    summary, failures = run(tmp_path, [line("DAABBBAAD", w=1.0)], cases.pair())
    assert "centroid: pair/g: MB has 3 gates, declared 2 fingers of 2 gates each" in failures


@pytest.mark.parametrize("width", [1.3, 0.999, 1.001, 1.999])
def test_gate_width_not_a_part_of_finger_w_fails(tmp_path, width):
    summary, failures = run(tmp_path, [line("DABBAD", w=width)], cases.pair())
    assert failures == [f"centroid: pair/g: gates are {width:.3f} um wide, which is not finger_w 2.000 um or a whole part of it"]


def test_rejected_gate_fails_the_cell(tmp_path):
    # a gate at the end of its active area has one diffusion side only
    def stray(cell):
        cases.box(cell, "Activ", 20.0, 0.0, 20.5, 2.0)
        cases.box(cell, "GatPoly", 20.2, -0.2, 20.7, 2.6)
    summary, failures = run(tmp_path, [line("DABBAD")], cases.pair(), extra=stray)
    assert summary == [] and len(failures) == 1
    assert failures[0].startswith("centroid: pair: device extraction failed: ")


def test_moments_match_hand_calculation():
    # L of boxes (0,0)-(2,1) and (0,1)-(1,2): area 3, moments 2.5 and 2.5;
    # a 4 x 4 square with a 1 x 1 hole at (1,1): area 15, x moment 32 - 1.5
    corner = db.Region([db.Box(0, 0, 2, 1), db.Box(0, 1, 1, 2)])
    assert centroid._moments(corner) == pytest.approx((3.0, 2.5, 2.5))
    holed = db.Region(db.Box(0, 0, 4, 4)) - db.Region(db.Box(1, 1, 2, 2))
    assert centroid._moments(holed) == pytest.approx((15.0, 30.5, 30.5))


def test_unequal_gate_widths_fail(tmp_path):
    rows = [line("DAD"), line("DBBD", y=5.0, w=1.0), line("DAD", y=8.0)]
    summary, failures = run(tmp_path, rows, cases.pair())
    assert "centroid: pair/g: gates of unequal width 1.000, 2.000 um" in failures


# ------------------------------------------------------------------ split --

def labels(*letters):
    """Labels of the letters' nets on Metal1 patches, with no gate."""
    nets = [net for letter in letters for net in NETS[letter]]
    return lambda cell: [cases.label(cell, net, -6.0, 3.0 + index) for index, net in enumerate(nets)]


def test_declared_group_missing_from_layout(tmp_path):
    spec = cases.cell("pair", cases.group("g", "pair", [("MA", 2, "A"), ("MB", 2, "B")]),
                      cases.group("gone", "pair", [("MC", 2, "C"), ("ME", 2, "E")]))
    summary, failures = run(tmp_path, [line("DABBAD")], spec, extra=labels("C", "E"))
    assert failures == [
        "centroid: pair/gone: no gate of the group is found in the layout: MC (gate GC, drain/source DC/SC, body VSS) "
        "has none, and no gate differs from it in 2 nets or fewer",
        "centroid: pair/gone: no gate of the group is found in the layout: ME (gate GE, drain/source DE/SE, body VSS) "
        "has none, and no gate differs from it in 2 nets or fewer",
    ]
    assert summary[0].endswith("pass")


@pytest.mark.parametrize("second", [("GA", "SA", "DA"), ("GA", "DA", "SA")])
def test_equal_tuples_cannot_be_split(tmp_path, second):
    spec = cases.pair()
    spec["groups"][0]["devices"][1].update(g=second[0], s=second[1], d=second[2])
    summary, failures = run(tmp_path, [line("DAAAAD")], spec)
    assert failures == [
        "centroid: pair/g: MA has the same nets as MB (gate GA, drain/source DA/SA, body VSS), so the group cannot be split",
        f"centroid: pair/g: MB has the same nets as MA (gate GA, drain/source {second[2]}/{second[1]}, body VSS), so the group cannot be split",
    ]


def test_tuple_shared_by_two_groups_fails_both(tmp_path):
    spec = cases.cell("pair", cases.group("one", "pair", [("MA", 2, "A"), ("MB", 2, "B")]),
                      cases.group("two", "pair", [("MA", 2, "A"), ("MC", 2, "C")]))
    summary, failures = run(tmp_path, [line("DABBAD"), line("DCCD", y=6.0)], spec)
    assert "centroid: pair/one: MA has the same nets as pair/two/MA (gate GA, drain/source DA/SA, body VSS), so the group cannot be split" in failures
    assert "centroid: pair/two: MA has the same nets as pair/one/MA (gate GA, drain/source DA/SA, body VSS), so the group cannot be split" in failures


def test_device_whose_nets_are_found_nowhere(tmp_path):
    spec = cases.cell("trio", cases.group("g", "trio", [("MA", 2, "A"), ("MB", 2, "B"), ("MC", 2, "C")]))
    summary, failures = run(tmp_path, [line("DABBAD")], spec, extra=labels("C"))
    assert failures == ["centroid: trio/g: MC: no gate with gate GC, drain/source DC/SC, body VSS is found"]


def test_wrong_type_is_not_assigned(tmp_path):
    # an nmos row declared as pmos, with the nets relabelled to match
    spec = cases.pair(kind="pmos")
    for device in spec["groups"][0]["devices"]:
        device["b"] = "VSS"
    summary, failures = run(tmp_path, [line("DABBAD")], spec)
    assert failures == [
        "centroid: pair/g: no gate of the group is found in the layout: MA (gate GA, drain/source DA/SA, body VSS) "
        "has none, but 2 gates have type nmos for pmos",
        "centroid: pair/g: no gate of the group is found in the layout: MB (gate GB, drain/source DB/SB, body VSS) "
        "has none, but 2 gates have type nmos for pmos",
    ]


# ------------------------------------------------- nets of a missing group --

def tail(cell):
    """The tail net ST labelled on a patch of its own, away from the row."""
    cases.label(cell, "ST", -6.0, 3.0)


def test_renamed_tail_label_names_both_nets(tmp_path):
    nets = dict(cases.TAIL, A=("GA", "SX", "DA"), B=("GB", "SX", "DB"))
    summary, failures = run(tmp_path, [dict(order="DABBAD", nets=nets)], cases.pair(nets=cases.TAIL), extra=tail)
    assert failures == [
        "centroid: pair/g: no gate of the group is found in the layout: MA (gate GA, drain/source DA/ST, body VSS) "
        "has none, but 2 gates have source SX for ST",
        "centroid: pair/g: no gate of the group is found in the layout: MB (gate GB, drain/source DB/ST, body VSS) "
        "has none, but 2 gates have source SX for ST",
    ]
    assert summary == ["pair/g: centroid offset n/a, dummies n/a: fail"]


def test_open_tail_names_the_new_nets(tmp_path):
    # unlabelled source strips each stand on a net of their own ($n)
    nets = dict(cases.TAIL, A=("GA", None, "DA"), B=("GB", None, "DB"))
    summary, failures = run(tmp_path, [dict(order="DABBAD", nets=nets)], cases.pair(nets=cases.TAIL), extra=tail)
    assert len(failures) == 2
    for device, failure in zip(("MA", "MB"), failures):
        assert failure.startswith(f"centroid: pair/g: no gate of the group is found in the layout: {device} ")
        found = failure.split(", but 2 gates have source ")[1]
        assert found.endswith(" for ST") and found.count("$") == 2


def test_shorted_gates_name_the_joined_net(tmp_path):
    # Metal1 across the four gate pads joins GA and GB on every finger
    short = lambda cell: cases.box(cell, "Metal1", P - 0.15, 2.35, 4 * P + 0.15, 2.55)
    summary, failures = run(tmp_path, [dict(order="DABBAD", nets=cases.TAIL)], cases.pair(nets=cases.TAIL), extra=short)
    assert failures == [
        "centroid: pair/g: no gate of the group is found in the layout: MA (gate GA, drain/source DA/ST, body VSS) "
        "has none, but 2 gates have gate GA,GB for GA",
        "centroid: pair/g: no gate of the group is found in the layout: MB (gate GB, drain/source DB/ST, body VSS) "
        "has none, but 2 gates have gate GA,GB for GB",
    ]


@pytest.mark.parametrize("order", ["DPBBQD", "DQBBPD"])
def test_closest_gates_are_named_in_both_orders(tmp_path, order):
    # one A finger differs in its source alone (P), the other in source and
    # drain (Q), so only P is named on either side of the row
    nets = dict(cases.TAIL, P=("GA", "SX", "DA"), Q=("GA", "SY", "DX"), B=("GB", "SX", "DB"))
    summary, failures = run(tmp_path, [dict(order=order, nets=nets)], cases.pair(nets=cases.TAIL), extra=tail)
    assert failures[0] == ("centroid: pair/g: no gate of the group is found in the layout: MA (gate GA, "
                           "drain/source DA/ST, body VSS) has none, but 1 gate has source SX for ST")


def test_renamed_tail_with_broken_inputs_still_fails(tmp_path):
    # with ST labelled nowhere the earlier message stands; a cut stream cannot be read
    nets = dict(cases.TAIL, A=("GA", "SX", "DA"), B=("GB", "SX", "DB"))
    summary, failures = run(tmp_path, [dict(order="DABBAD", nets=nets)], cases.pair(nets=cases.TAIL))
    assert failures == ["centroid: pair/g: nets ST are not labelled in the top cell"]
    path = tmp_path / "pair.gds"
    path.write_bytes(path.read_bytes()[:-200])
    summary, failures = centroid.check_cell(path, cases.pair(nets=cases.TAIL))
    assert len(failures) == 1 and failures[0].startswith(f"centroid: pair: cannot read {path}")


# ---------------------------------------------------------- broken inputs --

def test_missing_gds_fails(tmp_path):
    summary, failures = centroid.check_cell(tmp_path / "absent.gds", cases.pair())
    assert failures == [f"centroid: pair: no layout {tmp_path / 'absent.gds'}"]


@pytest.mark.parametrize("content", [b"not a stream", b""])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "pair.gds"
    path.write_bytes(content)
    summary, failures = centroid.check_cell(path, cases.pair())
    assert len(failures) == 1 and failures[0].startswith(f"centroid: pair: cannot read {path}")


def test_truncated_gds_fails(tmp_path):
    path = cases.write(tmp_path / "whole.gds", "pair", [line("DABBAD")])
    cut = tmp_path / "pair.gds"
    cut.write_bytes(path.read_bytes()[:-200])
    summary, failures = centroid.check_cell(cut, cases.pair())
    assert len(failures) == 1 and failures[0].startswith(f"centroid: pair: cannot read {cut}")


def test_missing_cell_fails(tmp_path):
    path = cases.write(tmp_path / "pair.gds", "other", [line("DABBAD")])
    summary, failures = centroid.check_cell(path, cases.pair())
    assert failures == [f"centroid: pair: {path} holds no cell pair"]


def test_nets_absent_from_labels_fail(tmp_path):
    spec = cases.pair()
    spec["groups"][0]["devices"][0]["d"] = "DX"
    summary, failures = run(tmp_path, [line("DABBAD")], spec)
    assert failures == ["centroid: pair/g: nets DX are not labelled in the top cell"]


def test_labels_of_a_child_cell_do_not_count(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("pair"), layout.create_cell("inner")
    cases.row(child, "nmos", "DABBAD", NETS)
    cases.tap(child, "nmos", -3.0, 0.0)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    summary, failures = centroid.check_cell(path, cases.pair())
    assert len(failures) == 1 and "are not labelled in the top cell" in failures[0]


def test_group_without_finger_w_fails(tmp_path):
    spec = cases.pair()
    del spec["groups"][0]["finger_w"]
    summary, failures = run(tmp_path, [line("DABBAD")], spec)
    assert failures == ["centroid: pair/g: the group has no 'finger_w'"]


@pytest.mark.parametrize("change, message", [
    (lambda g: g["devices"][1].update(name="MA"),    "two devices are named MA"),
    (lambda g: g["devices"][1].pop("s"),             "a device lacks its name, fingers or nets"),
    (lambda g: g.update(type="nokit"),               "type must be nmos or pmos, not 'nokit'"),
    (lambda g: g.update(devices=[]),                 "the group lists no devices"),
])
def test_garbled_group_fails(tmp_path, change, message):
    spec = cases.pair()
    change(spec["groups"][0])
    summary, failures = run(tmp_path, [line("DABBAD")], spec)
    assert len(failures) == 1 and failures[0].startswith(f"centroid: pair/g: {message}")


# --------------------------------------------------------------------- cli --

def test_cli_missing_gds_folder_fails(tmp_path, capsys):
    code = centroid.main(["--gds", str(tmp_path / "none"), "--cells", "cc_pair_n_test"])
    out = capsys.readouterr().out
    assert code == 1 and "centroid: cc_pair_n_test: no layout" in out


def test_cli_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "cc_pair_n_test.gds").write_bytes(b"garbled")
    code = centroid.main(["--gds", str(tmp_path), "--cells", "cc_pair_n_test"])
    assert code == 1 and "centroid: cc_pair_n_test: cannot read" in capsys.readouterr().out


def test_cli_unknown_cell_fails(tmp_path, capsys):
    code = centroid.main(["--gds", str(tmp_path), "--cells", "nokit_cell"])
    assert code == 1 and "centroid: nokit_cell: no such cell in the sizing file" in capsys.readouterr().out


def test_cli_cell_without_group_is_listed(tmp_path, capsys):
    code = centroid.main(["--gds", str(tmp_path), "--cells", "ring_ptap_test"])
    assert code == 0 and "ring_ptap_test: no matched group" in capsys.readouterr().out


def test_cli_garbled_sizing_fails(tmp_path, capsys):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[[cell]\nname = ")
    code = centroid.main(["--gds", str(tmp_path), "--sizing", str(sizing)])
    assert code == 1 and "centroid: sizing file:" in capsys.readouterr().out


def test_cli_bad_option_fails(capsys):
    with pytest.raises(SystemExit) as exit:
        centroid.main(["--nokit"])
    assert exit.value.code == 1


# -------------------------------------------------------------- real cells --

def test_real_cells_pass(tmp_path):
    klayout = shutil.which("klayout")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the real cells cannot be built")
    if not kit.is_dir():
        pytest.fail(f"the kit's klayout folder {kit} is missing (PDK_ROOT)")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    built = subprocess.run([klayout, "-zz", "-r", "potwell/layout.py", "-rd", f"out={tmp_path}"],
                           cwd=ROOT, env=environment, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    checked = subprocess.run([sys.executable, "-m", "potwell.checks.centroid", "--gds", str(tmp_path)],
                             cwd=ROOT, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    for name in ("cc_pair_n_test/test_n", "cc_pair_p_test/test_p", "cccii_loop/loop_n", "cccii_loop/loop_p"):
        assert f"{name}: centroid offset 0.000 um, dummies 1|1: pass" in checked.stdout
