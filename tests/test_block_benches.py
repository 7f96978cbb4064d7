# ---------------------------------------------------------------------------
# test_block_benches.py   block benches against the sizing file
# ---------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

from potwell import sizing

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DEVICE  = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.M)


def bench_devices(name):
    """{instance: (model, w, l)} of the kit devices a bench places itself."""
    text = (BENCHES / name).read_text()
    return {match[0]: (match[1], float(match[2]), float(match[3]), int(match[4])) for match in DEVICE.findall(text)}


def cell_device(cell, name):
    cells = sizing.load()
    for entry in cells[cell]["devices"] + [d | {"l": g["l"], "model": g["model"]}
                                            for g in cells[cell]["groups"] for d in g["devices"]]:
        if entry["name"] == name:
            return entry["model"], entry["w"], entry["l"], entry["ng"]
    raise AssertionError(f"{cell} has no {name}")


# ----------------------------------------------------------------- sizes --

@pytest.mark.parametrize("bench, instance, cell, device", [
    ("conveyor.sp",        "XPB",  "bias_gen", "MPP"),
    ("conveyor.sp",        "XNB",  "bias_gen", "MND"),
    ("conveyor_probe.sp",  "XPB",  "bias_gen", "MPP"),
    ("conveyor_probe.sp",  "XNB",  "bias_gen", "MND"),
    ("crossings_probe.sp", "XPB",  "bias_gen", "MPP"),
    ("crossings_probe.sp", "XNB",  "bias_gen", "MND"),
    ("reference.sp",       "XSNK", "cccii",    "MSNK"),
    ("reference.sp",       "XSRC", "cccii",    "MSRC"),
])
def test_bench_bias_devices_are_the_blocks_sizes(bench, instance, cell, device):
    # the benches stand in for the other block, so they must hold its devices
    assert bench_devices(bench)[instance] == cell_device(cell, device)


def test_reference_pair_ratio_and_rb():
    assert cell_device("bias_gen", "MP2")[1] / cell_device("bias_gen", "MP1")[1] == 4
    assert cell_device("bias_gen", "MRB") == ("sg13_hv_nmos", 1.2, 6.0, 4)


# ------------------------------------------------------------- bad input --

@pytest.mark.parametrize("code", [16, -1])
def test_reference_bench_refuses_a_code_just_outside_0_to_15(code):
    result = subprocess.run(["signoff", "sim", "signoff/ccia.toml", "reference", "--schematic",
                             "--corner", "tt", "--at", f"code={code}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "iref_ua=" not in output
    runs = ROOT / "build" / "signoff" / "ccia.sim.reference" / "spec" / "reference"
    (log,) = runs.glob(f"tt_code_{code}*/run.log")
    assert f"the bench parameter code = {code} lies outside 0 to 15" in log.read_text()


@pytest.mark.parametrize("code", [16, -1])
@pytest.mark.parametrize("bench, figure", [("ac", "gain_mid_db="), ("cmrr", "cmrr_1k_db="), ("supply", "idd_max_ua="),
                                           ("shutdown", "idd_pd_ua="), ("startup", "t_settle_us="),
                                           ("psrr", "psrr_1k_db=")])
def test_amplifier_benches_refuse_a_code_just_outside_0_to_15(bench, figure, code):
    result = subprocess.run(["signoff", "sim", "signoff/ccia.toml", bench, "--schematic", "--samples", "0",
                             "--corner", "tt", "--at", f"code={code}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert figure not in output
    runs = ROOT / "build" / "signoff" / f"ccia.sim.{bench}" / "spec" / bench
    (log,) = runs.glob(f"tt*_code_{code}*/run.log")
    assert f"{bench}: the bench parameter code = {code} lies outside 0 to 15" in log.read_text()


@pytest.mark.parametrize("bench, figure", [("shutdown", "idd_pd_ua="), ("startup", "t_settle_us=")])
def test_power_benches_refuse_a_pd_level_between_the_rails(bench, figure):
    result = subprocess.run(["signoff", "sim", "signoff/ccia.toml", bench, "--schematic", "--samples", "0",
                             "--corner", "tt", "--at", "vpd=1.65"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert figure not in output
    runs = ROOT / "build" / "signoff" / f"ccia.sim.{bench}" / "spec" / bench
    (log,) = runs.glob("tt*_vpd_1.65*/run.log")
    assert f"{bench}: the bench parameter vpd = 1.65 V is not VDD = 3.3 V" in log.read_text()


@pytest.mark.parametrize("vc", ["3.31", "-0.01"])
def test_ac_bench_refuses_a_vc_just_outside_0_to_vdd(vc):
    result = subprocess.run(["signoff", "sim", "signoff/ccia.toml", "ac", "--schematic", "--samples", "0",
                             "--corner", "tt", "--at", f"vc={vc}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "gain_mid_db=" not in output
    runs = ROOT / "build" / "signoff" / "ccia.sim.ac" / "spec" / "ac"
    (log,) = runs.glob(f"tt*_vc_{vc}*/run.log")
    assert f"ac: the bench parameter vc = {float(vc):g} V lies outside 0 to VDD = 3.3 V" in log.read_text()
