# ---------------------------------------------------------------------------
# test_lef.py   the LEF writer on a drawn case and on the amplifier
# ---------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from cases import lef_cases as cases
from potwell import sizing
from potwell.views import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]


def parse(text):
    """SIZE, ORIGIN, pins and OBS of a one-macro LEF, lengths in um."""
    result = {"pins": {}, "obs": {}}
    pin, layer, target = None, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "SIZE":
            result["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            result["origin"] = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            pin = result["pins"].setdefault(words[1], {"layers": {}})
            target = pin["layers"]
        elif words[0] in ("DIRECTION", "USE") and pin is not None:
            pin[words[0]] = words[1]
        elif words[0] == "OBS":
            target = result["obs"]
        elif words[0] == "LAYER":
            layer = target.setdefault(words[1], [])
        elif words[0] == "RECT":
            layer.append(tuple(float(word) for word in words[1:]))
    return result


def written(tmp_path, labels=cases.LABELS, ports=cases.PORTS):
    path = cases.write(tmp_path / "case.gds", labels)
    out = lef.write(path, cases.NAME, ports, tmp_path / "case.lef")
    return parse(out.read_text())


# -------------------------------------------------------------- drawn case --

def test_size_is_the_box_snapped_out(tmp_path):
    result = written(tmp_path)
    left, bottom, right, top = cases.SNAPPED
    assert result["size"] == pytest.approx((right - left, top - bottom))
    assert result["origin"] == pytest.approx((-left, -bottom))


def test_each_pin_on_its_metal(tmp_path):
    pins = written(tmp_path)["pins"]
    assert list(pins) == cases.PORTS
    assert pins["INP"]["layers"] == {"Metal1": [cases.INP[1:]]}
    assert pins["OUTP"]["layers"] == {"Metal2": [cases.OUTP[1:]]}
    assert (pins["INP"]["DIRECTION"], pins["INP"]["USE"]) == ("INPUT", "SIGNAL")
    assert (pins["OUTP"]["DIRECTION"], pins["OUTP"]["USE"]) == ("OUTPUT", "SIGNAL")


def test_wire_in_obs_and_pins_not(tmp_path):
    assert written(tmp_path)["obs"] == {"Metal1": [cases.WIRE[1:]]}


@pytest.mark.parametrize("x, found", [(2.0, True), (2.001, False)])
def test_label_on_the_metal_edge_and_just_past_it(tmp_path, x, found):
    labels = [("INP", "Metal1", x, 0.25), cases.LABELS[1]]
    if found:
        assert written(tmp_path, labels)["pins"]["INP"]["layers"] == {"Metal1": [cases.INP[1:]]}
    else:
        with pytest.raises(lef.LefError, match="the label INP at \\(2.001, 0.25\\) lies on no Metal1"):
            written(tmp_path, labels)


def test_pin_without_label_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no label in the top cell for the pin INN"):
        written(tmp_path, ports=cases.PORTS + ["INN"])


def test_label_on_no_metal_fails(tmp_path):
    labels = cases.LABELS + [("INP", "Metal2", 5.0, 10.0)]
    with pytest.raises(lef.LefError, match="lies on no Metal2"):
        written(tmp_path, labels)


def test_label_of_no_port_fails(tmp_path):
    labels = cases.LABELS + [("STRAY", "Metal1", 1.0, 0.25)]
    with pytest.raises(lef.LefError, match="the label STRAY on Metal1 names no port"):
        written(tmp_path, labels)


def test_missing_gds_fails(tmp_path, capsys):
    missing = tmp_path / "absent.gds"
    with pytest.raises(lef.LefError, match="no layout .*absent.gds"):
        lef.write(missing, cases.NAME, cases.PORTS, tmp_path / "case.lef")
    assert lef.main(["--gds", str(missing), "--out", str(tmp_path / "case.lef")]) == 1
    assert "lef: no layout" in capsys.readouterr().err
    assert not (tmp_path / "case.lef").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "case.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(lef.LefError, match="cannot read .*case.gds"):
        lef.write(garbled, cases.NAME, cases.PORTS, tmp_path / "case.lef")


# --------------------------------------------------------------- amplifier --

def test_committed_lef_is_a_fresh_write(tmp_path, monkeypatch, kit_klayout):
    gds = ROOT / "build" / "gds" / "ccia.gds"
    if not gds.is_file():
        subprocess.run(["make", "gds"], cwd=ROOT, check=True, capture_output=True)
    assert gds.is_file(), f"make gds wrote no {gds}"
    monkeypatch.chdir(ROOT)
    ports = sizing.load()["ccia"]["ports"]
    fresh = lef.write("build/gds/ccia.gds", "ccia", ports, tmp_path / "ccia.lef")
    assert fresh.read_text() == (ROOT / "lef" / "ccia.lef").read_text()
