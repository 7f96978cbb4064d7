# ---------------------------------------------------------------------------
# test_guard_ring_check.py   own guard rings of listed cells
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from cases import ring_cases as cases
from potwell.checks import guard_ring, rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOL  = 0.0015   # um, one grid step and rounding
WIDE = 1.36     # ring width that puts a side's contacts 0.6 um from its edges
FAR  = re.compile(r"(.+) has diffusion ([\d.]+) um from the nearest contact under its strap, "
                  r"beyond the reach of 1\.000 um, at \((-?[\d.]+), (-?[\d.]+)\)")

SIZING = (pathlib.Path(__file__).parent / "cases" / "sizing" / "ring_case.toml").read_text()

# declared devices of the biased cases: the reference pmos at REF, a pmos at
# VDD, and an nmos that shares the reference's gate net
MP1 = {"name": "MP1", "type": "pmos", "d": "PG", "g": "PG", "s": "REF", "b": "REF"}
MPP = {"name": "MPP", "type": "pmos", "d": "PB", "g": "PB", "s": "VDD", "b": "VDD"}
MS  = {"name": "MS",  "type": "nmos", "d": "SU", "g": "PG", "s": "NG",  "b": "VSS"}
BIAS = (MP1, MPP, MS)

# the well of one device in its ntap ring: NWell from (-3.2, -2.7) to
# (4.2, 5.0), the next well's 2 um to the right; two devices share one
# from (-3.2, -2.7) to (8.2, 5.0)
FIRST, SECOND, SHARED = "(0.500, 1.150)", "(9.900, 1.150)", "(2.500, 1.150)"


def run(tmp_path, draw, rings=("ptap",), groups=(), devices=(), **options):
    """Draw a case as cell 'case' and check it; returns {where: (problems, summary)}.

    devices are the cell's declared lone devices.
    """
    draw(tmp_path / "case.gds", "case", **options)
    spec = {"rings": list(rings), "groups": [{"name": name, "rings": list(kinds)} for name, kinds in groups],
            "devices": list(devices)}
    return {where: (problems, summary) for where, problems, summary in guard_ring.check_listed(tmp_path, "case", spec)}


def biased(tmp_path, wells, **options):
    """The problems and summary of a biased case with the BIAS devices declared."""
    return run(tmp_path, cases.biased, rings=("ntap", "ptap"), devices=BIAS, wells=wells, **options)["case"]


def far(problems):
    """The one reach problem as (subject, distance, x, y)."""
    assert len(problems) == 1, problems
    found = FAR.fullmatch(problems[0])
    assert found, problems[0]
    return found[1], float(found[2]), float(found[3]), float(found[4])


def sizing_file(tmp_path, text=SIZING):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return str(path)


# -------------------------------------------------------------- good rings --

def test_nmos_in_its_ptap_ring_passes(tmp_path):
    assert run(tmp_path, cases.single) == {"case": ([], "ptap ring around 1 gate")}


def test_pmos_in_its_ntap_and_ptap_rings_passes(tmp_path):
    result = run(tmp_path, cases.single, rings=("ntap", "ptap"), kind="pmos", kinds=("ntap", "ptap"))
    assert result == {"case": ([], "ptap ring around 1 gate, ntap ring in 1 n-well")}


def test_nested_rings_pass(tmp_path):
    result = run(tmp_path, cases.nested, groups=[("inner", ("ptap",))])
    assert result == {"case": ([], "ptap ring around 1 gate"), "case/inner": ([], "ptap ring around 1 gate")}


# ----------------------------------------------------------- nested cells --

def test_outer_ring_missing_fails_though_the_inner_ring_stands(tmp_path):
    result = run(tmp_path, cases.nested, outer=False)
    assert result["case"][0] == ["no closed ptap ring of its own"]
    assert result["case/inner"][0] == []


@pytest.mark.parametrize("groups", [(), [("inner", ("ptap",))]], ids=["undeclared", "declared"])
def test_inner_ring_missing_fails_though_the_outer_ring_stands(tmp_path, groups):
    result = run(tmp_path, cases.nested, groups=groups, inner_ring=False)
    assert result["case"][0] == []
    assert result["case/inner"][0] == ["no closed ptap ring of its own"]


def test_placed_block_is_left_to_its_own_layout(tmp_path):
    # the sub-cell misses its ring, but as a placed block it is judged in its own GDS
    cases.nested(tmp_path / "case.gds", "case", inner_ring=False)
    spec = {"rings": ["ptap"], "groups": [], "devices": [], "instances": [{"name": "I1", "of": "inner"}]}
    result = {where: problems for where, problems, _ in guard_ring.check_listed(tmp_path, "case", spec)}
    assert result == {"case": []}


def test_placed_block_of_another_name_is_still_taken(tmp_path):
    cases.nested(tmp_path / "case.gds", "case", inner_ring=False)
    spec = {"rings": ["ptap"], "groups": [], "devices": [], "instances": [{"name": "I1", "of": "other"}]}
    result = {where: problems for where, problems, _ in guard_ring.check_listed(tmp_path, "case", spec)}
    assert result["case/inner"] == ["no closed ptap ring of its own"]


@pytest.mark.parametrize("name, kit", [("ptap1", True), ("ptap1$24", True), ("ptap1$24$1", True),
                                       ("nmosHV$3$12", True), ("ptap1x", False), ("ptap1$", False),
                                       ("cccii_ptap1", False)])
def test_kit_cells_copied_with_a_second_number_are_kit_cells(name, kit):
    layout = cases.new_layout()
    assert guard_ring.is_kit(layout.create_cell(name)) is kit


def test_ring_drawn_in_a_sub_cell_does_not_count(tmp_path):
    result = run(tmp_path, cases.ring_in_subcell)
    assert result["case"][0] == ["no closed ptap ring of its own"]
    assert result["case/ring_holder"] == ([], "ptap ring around no gate")


def test_group_ring_drawn_but_not_declared_fails(tmp_path):
    result = run(tmp_path, cases.nested, groups=[("inner", ())])
    assert result["case/inner"][0] == ["draws a ptap ring that is not declared"]


# --------------------------------------------------------- broken rings --

def test_ring_with_a_gap_fails(tmp_path):
    assert run(tmp_path, cases.single, gap=True)["case"][0] == ["no closed ptap ring of its own"]


def test_ntap_ring_with_a_gap_fails(tmp_path):
    problems = run(tmp_path, cases.single, rings=("ntap", "ptap"), kind="pmos", kinds=("ntap", "ptap"), gap=True)["case"][0]
    assert "no closed ptap ring of its own" in problems
    assert any("has no closed ntap ring of its own" in problem for problem in problems)


def test_ring_without_contacts_fails(tmp_path):
    problems = run(tmp_path, cases.single, contacts=False)["case"][0]
    assert problems == ["its own ptap ring carries no contact under Metal1"]


def test_ptap_ring_through_an_n_well_fails(tmp_path):
    problems = run(tmp_path, cases.ptap_over_well)["case"][0]
    assert "no closed ptap ring of its own" in problems


@pytest.mark.parametrize("order", [("in", "out"), ("out", "in")])
def test_gate_outside_the_ring_fails_in_either_order(tmp_path, order):
    problems = run(tmp_path, cases.beside, order=order)["case"][0]
    assert problems == ["1 of 2 gates lie outside its own ptap ring"]


# -------------------------------------------------------- straps and reach --

def test_strap_cut_over_closed_diffusion_fails(tmp_path):
    problems = run(tmp_path, cases.single, cut=1.13)["case"][0]
    assert problems == ["the Metal1 strap of its own ptap ring is not closed"]


def test_ntap_strap_cut_fails(tmp_path):
    # ntap ring's NWell from (-3.2, -2.7) to (4.2, 4.7): centre (0.5, 1.0)
    result = run(tmp_path, cases.single, rings=("ntap", "ptap"), kind="pmos", kinds=("ntap", "ptap"),
                 cut=1.13, faulty="ntap")
    assert result["case"][0] == ["the Metal1 strap of the ntap ring in the n-well at (0.500, 1.000) is not closed"]


def test_strap_around_one_of_two_holes_fails(tmp_path):
    assert run(tmp_path, cases.two_rooms) == {"case": ([], "ptap ring around 2 gates")}
    problems = run(tmp_path, cases.two_rooms, side_cut=1.13)["case"][0]
    assert problems == ["the Metal1 strap of its own ptap ring is not closed"]


def test_cut_crossbar_leaves_the_outer_strap_closed(tmp_path):
    assert run(tmp_path, cases.two_rooms, bar_cut=1.13) == {"case": ([], "ptap ring around 2 gates")}


def test_side_without_contacts_fails(tmp_path):
    # right side from x 2.5 to 3.3, y -2.0 to 4.0; nearest contacts end the
    # flat taps at x 1.73 and y -1.52 or 3.52, so from (3.3, 1.0) 1.57 by 2.52
    subject, distance, x, y = far(run(tmp_path, cases.single, bare=True)["case"][0])
    assert subject == "its own ptap ring"
    assert abs(distance - math.hypot(1.57, 2.52)) <= TOL
    assert abs(x - 3.3) <= TOL and abs(y - 1.0) <= TOL


def test_ntap_side_without_contacts_fails(tmp_path):
    # right side from x 2.9 to 3.7; flat contacts end at x 2.05 and y -1.72 or 3.72
    result = run(tmp_path, cases.single, rings=("ntap", "ptap"), kind="pmos", kinds=("ntap", "ptap"),
                 bare=True, faulty="ntap")
    subject, distance, x, y = far(result["case"][0])
    assert subject == "the ntap ring in the n-well at (0.500, 1.000)"
    assert abs(distance - math.hypot(1.65, 2.72)) <= TOL


@pytest.mark.parametrize("hole, passed", [(1.59, True), (1.61, False)])
def test_contact_gap_just_inside_and_just_past_the_reach(tmp_path, hole, passed):
    # contacts 0.6 um from both edges of the side, so the middle of the gap
    # lies hypot(0.6, hole / 2) from them: 0.996 and 1.004 um
    problems = run(tmp_path, cases.single, width=WIDE, holes={"right": hole})["case"][0]
    if passed:
        assert problems == []
    else:
        subject, distance, x, y = far(problems)
        assert abs(distance - math.hypot(0.6, hole / 2)) <= TOL
        assert abs(y - 1.0) <= TOL


@pytest.mark.parametrize("holes, side", [({"left": 1.81, "right": 1.61}, (-2.86, -1.5)),
                                         ({"left": 1.61, "right": 1.81}, (2.5, 3.86))])
def test_farther_of_two_gaps_is_reported_in_either_order(tmp_path, holes, side):
    subject, distance, x, y = far(run(tmp_path, cases.single, width=WIDE, holes=holes)["case"][0])
    assert abs(distance - math.hypot(0.6, 1.81 / 2)) <= TOL
    assert x in (pytest.approx(side[0], abs=TOL), pytest.approx(side[1], abs=TOL))
    assert abs(y - 1.0) <= TOL


@pytest.mark.parametrize("layer", ["Metal1", "Cont"])
def test_ring_missing_its_metal_or_contacts_fails(tmp_path, layer):
    problems = run(tmp_path, cases.without, layer=layer)["case"][0]
    assert problems == ["its own ptap ring carries no contact under Metal1"]


# ----------------------------------------------------------------- n-wells --

def test_n_well_without_ntap_ring_fails(tmp_path):
    # pmos NWell from (-0.9, -0.4) to (1.9, 2.4): centre (0.5, 1.0)
    problems = run(tmp_path, cases.single, rings=("ntap", "ptap"), kind="pmos", kinds=("ptap",))["case"][0]
    assert problems == ["the n-well at (0.500, 1.000) has no closed ntap ring of its own"]


def test_bare_n_well_beside_the_ring_fails(tmp_path):
    # ptap ring's right edge at 2.5 + 0.8 = 3.3, well from 5.3 to 9.3 and 0 to 2
    problems = run(tmp_path, cases.bare_well)["case"][0]
    assert problems == ["the n-well at (7.300, 1.000) has no closed ntap ring of its own"]


def test_declared_ntap_ring_absent_fails(tmp_path):
    problems = run(tmp_path, cases.single, rings=("ntap", "ptap"))["case"][0]
    assert problems == ["declares an ntap ring but draws no n-well of its own"]


def test_drawn_ntap_ring_not_declared_fails(tmp_path):
    problems = run(tmp_path, cases.single, rings=("ptap",), kind="pmos", kinds=("ntap", "ptap"))["case"][0]
    assert problems == ["draws an ntap ring that is not declared"]


# ----------------------------------------------------------- biased wells --

def test_ref_well_with_its_ring_at_ref_passes(tmp_path):
    assert biased(tmp_path, [(("PG",), "REF")]) == ([], "ptap ring around 1 gate, ntap ring in 1 n-well tied to REF")


def test_ref_well_with_its_ring_at_vdd_fails(tmp_path):
    problems, _ = biased(tmp_path, [(("PG",), "VDD")])
    assert problems == [f"the ntap ring in the n-well at {FIRST} is tied to VDD, but MP1 declares body REF"]


def test_vdd_well_with_its_ring_at_ref_fails(tmp_path):
    problems, _ = biased(tmp_path, [(("PB",), "REF")])
    assert problems == [f"the ntap ring in the n-well at {FIRST} is tied to REF, but MPP declares body VDD"]


def test_well_of_no_declared_device_belongs_at_vdd(tmp_path):
    assert biased(tmp_path, [(("G",), "VDD")]) == ([], "ptap ring around 1 gate, ntap ring in 1 n-well")
    problems, _ = biased(tmp_path, [(("G",), "REF")])
    assert problems == [f"the ntap ring in the n-well at {FIRST} is tied to REF, "
                        "but no declared pmos device lies in the well, so it belongs at VDD"]


def test_ref_well_without_a_ring_of_its_own_fails(tmp_path):
    # the pmos's own NWell from (-0.9, -0.4) to (1.9, 2.4)
    problems, _ = biased(tmp_path, [(("PG",), None)])
    assert problems == ["the n-well at (0.500, 1.000) has no closed ntap ring of its own (MP1 declares body REF)"]


def test_dummies_with_their_gates_on_the_ring_are_ignored(tmp_path):
    result = biased(tmp_path, [(("REF", "PG", "REF"), "REF")])
    assert result == ([], "ptap ring around 3 gates, ntap ring in 1 n-well tied to REF")


@pytest.mark.parametrize("gates", [("PG", "PB"), ("PB", "PG")])
@pytest.mark.parametrize("strap", ["REF", "VDD"])
def test_ref_device_in_the_vdd_well_fails_in_either_order(tmp_path, gates, strap):
    problems, _ = biased(tmp_path, [(gates, strap)])
    assert problems == [f"the n-well at {SHARED} holds devices of more than one body: "
                        "MP1 declares body REF and MPP declares body VDD"]


@pytest.mark.parametrize("wells", [[(("PG",), "REF"), (("PB",), "VDD")], [(("PB",), "VDD"), (("PG",), "REF")]])
def test_wells_at_ref_and_at_vdd_pass_in_either_order(tmp_path, wells):
    assert biased(tmp_path, wells) == ([], "ptap ring around 2 gates, ntap ring in 2 n-wells tied to REF, VDD")


@pytest.mark.parametrize("wells, found", [
    ([(("PG",), "VDD"), (("PB",), "REF")], [("VDD", "MP1 declares body REF"), ("REF", "MPP declares body VDD")]),
    ([(("PB",), "REF"), (("PG",), "VDD")], [("REF", "MPP declares body VDD"), ("VDD", "MP1 declares body REF")]),
])
def test_swapped_straps_fail_in_both_wells_in_either_order(tmp_path, wells, found):
    problems, _ = biased(tmp_path, wells)
    assert problems == [f"the ntap ring in the n-well at {where} is tied to {net}, but {why}"
                        for where, (net, why) in zip((FIRST, SECOND), found)]


def test_strap_without_a_labelled_net_fails(tmp_path):
    problems, _ = biased(tmp_path, [(("PG",), "")])
    assert problems == [f"the strap of the ntap ring in the n-well at {FIRST} reaches no labelled net"]


@pytest.mark.parametrize("edge, passed", [(0.01, True), (-0.01, False)])
def test_label_just_on_and_just_off_the_strap(tmp_path, edge, passed):
    problems, _ = biased(tmp_path, [(("PG",), "REF")], edge=edge)
    if passed:
        assert problems == []
    else:
        assert problems == [f"the strap of the ntap ring in the n-well at {FIRST} reaches no labelled net"]


def test_straps_shorted_across_two_wells_fail(tmp_path):
    problems, _ = biased(tmp_path, [(("PG",), "REF"), (("PB",), "VDD")], short=True)
    assert problems == [f"the ntap ring in the n-well at {where} is tied to one net labelled REF and VDD"
                        for where in (FIRST, SECOND)]


GROUP = {"name": "reference_p", "type": "pmos", "rings": ["ntap", "ptap"],
         "devices": [{"name": "MP1", "fingers": 2, "d": "PG", "g": "PG", "s": "REF", "b": "REF"},
                     {"name": "MP2", "fingers": 2, "d": "NG", "g": "PG", "s": "SB", "b": "REF"}]}


def test_ref_row_in_a_sub_cell_is_named_by_the_top_cells_labels(tmp_path):
    cases.biased_row(tmp_path / "case.gds", "case")
    found = guard_ring.check_listed(tmp_path, "case", {"rings": ["ptap"], "groups": [GROUP]})
    assert found == [("case", [], "ptap ring around 1 gate"),
                     ("case/reference_p", [], "ptap ring around 1 gate, ntap ring in 1 n-well tied to REF")]


def test_label_of_a_sub_cell_does_not_name_its_ring(tmp_path):
    cases.biased_row(tmp_path / "case.gds", "case", strap_in_top=False)
    found = dict((where, problems) for where, problems, _ in
                 guard_ring.check_listed(tmp_path, "case", {"rings": ["ptap"], "groups": [GROUP]}))
    assert found["case/reference_p"] == ["the strap of the ntap ring in the n-well at (0.500, 1.150) reaches no labelled net"]


@pytest.mark.parametrize("device", [{"name": "MP1", "type": "pmos", "g": "PG"}, "MP1"])
def test_garbled_declared_device_fails(tmp_path, device):
    cases.biased(tmp_path / "case.gds", "case")
    with pytest.raises(guard_ring.RingError, match="a declared device lacks its name, gate or body"):
        guard_ring.check_listed(tmp_path, "case", {"rings": ["ntap", "ptap"], "devices": [device]})


# ---------------------------------------------------------- broken inputs --

def test_missing_layout_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no layout"):
        guard_ring.check_listed(tmp_path, "case", {"rings": ["ptap"]})


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "case.gds").write_bytes(b"\x00\x06\x00\x02garbled, not a stream file" * 4)
    with pytest.raises(guard_ring.RingError, match="cannot read"):
        guard_ring.check_listed(tmp_path, "case", {"rings": ["ptap"]})


def test_missing_top_cell_fails(tmp_path):
    cases.single(tmp_path / "case.gds", "other")
    with pytest.raises(guard_ring.RingError, match="holds no cell case"):
        guard_ring.check_listed(tmp_path, "case", {"rings": ["ptap"]})


# --------------------------------------------------------------------- cli --

def test_cli_passes_a_good_cell(tmp_path, capsys):
    cases.single(tmp_path / "case.gds", "case")
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path)]) == 0
    assert capsys.readouterr().out == "case: pass, ptap ring around 1 gate\n"


@pytest.mark.parametrize("draw, text", [
    (None,                                   "guard ring: case: no layout"),
    (lambda path: path.write_bytes(b"junk"), "guard ring: case: cannot read"),
    (lambda path: cases.single(path, "x"),   "guard ring: case: "),
])
def test_cli_fails_on_a_broken_input(tmp_path, capsys, draw, text):
    if draw:
        draw(tmp_path / "case.gds")
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path)]) == 1
    assert text in capsys.readouterr().out


def test_cli_fails_on_a_cut_strap(tmp_path, capsys):
    cases.single(tmp_path / "case.gds", "case", cut=1.13)
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path)]) == 1
    assert "guard ring: case: the Metal1 strap of its own ptap ring is not closed\n" in capsys.readouterr().out


def test_cli_fails_on_a_garbled_sizing_file(tmp_path, capsys):
    cases.single(tmp_path / "case.gds", "case")
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path, "[[cell]\n")]) == 1
    assert "guard ring: the sizing file" in capsys.readouterr().out


BIASED_SIZING = """\
[[cell]]
name      = "case"
generator = "bias_gen"
ports     = ["VDD", "VSS", "REF", "PG"]
rings     = ["ntap", "ptap"]

[[device]]
name     = "MP1"
cell     = "case"
type     = "pmos"
fingers  = 1
finger_w = 2.0
l        = 1.0
d        = "PG"
g        = "PG"
s        = "REF"
b        = "REF"
"""


@pytest.mark.parametrize("strap, code, text", [
    ("REF", 0, "case: pass, ptap ring around 1 gate, ntap ring in 1 n-well tied to REF\n"),
    ("VDD", 1, f"guard ring: case: the ntap ring in the n-well at {FIRST} is tied to VDD, but MP1 declares body REF\n"),
])
def test_cli_reads_the_declared_body_from_the_sizing_file(tmp_path, capsys, strap, code, text):
    cases.biased(tmp_path / "case.gds", "case", wells=[(("PG",), strap)])
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path, BIASED_SIZING)]) == code
    assert text in capsys.readouterr().out


def test_cli_fails_on_an_unknown_cell(tmp_path, capsys):
    assert guard_ring.main(["--gds", str(tmp_path), "--sizing", sizing_file(tmp_path), "--cells", "nokit"]) == 1
    assert "guard ring: nokit: not a cell of the sizing file" in capsys.readouterr().out


def test_module_exits_1_on_a_missing_outer_ring(tmp_path):
    cases.nested(tmp_path / "case.gds", "case", outer=False)
    done = subprocess.run([sys.executable, "-m", "potwell.checks.guard_ring", "--gds", str(tmp_path),
                           "--sizing", sizing_file(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "guard ring: case: no closed ptap ring of its own\n" in done.stdout
    assert "case/inner: pass, ptap ring around 1 gate\n" in done.stdout


# -------------------------------------------------------------- real cells --

def test_every_real_cell_passes_both_checks(tmp_path, capsys, kit_klayout):
    klayout, kit = kit_klayout
    out = tmp_path / "gds"
    done = subprocess.run([klayout, "-zz", "-r", "potwell/layout.py", "-rd", f"out={out}"], cwd=ROOT,
                          env={**os.environ, "KLAYOUT_PATH": str(kit)}, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    ring_code = guard_ring.main(["--gds", str(out)])
    rule_code = rules.main(["--gds", str(out)])
    printed = capsys.readouterr().out
    assert (ring_code, rule_code) == (0, 0), printed
