# ---------------------------------------------------------------------------
# test_symbol.py   xschem symbol of the amplifier and its testbench
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from potwell import sizing
from potwell.analysis import ngspice

ROOT      = pathlib.Path(__file__).resolve().parents[1]
SYMBOLS   = ROOT / "symbols"
SYMBOL    = SYMBOLS / "ccia.sym"
TESTBENCH = SYMBOLS / "ccia_tb.sch"
CELLS     = ROOT / "build" / "cells"
BLOCKS    = ("cccii", "active_res", "bias_gen", "ccia")
TIMEOUT   = 120

# directions of the pin table; the supplies are inout
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "OUTP": "out", "OUTN": "out"}

# testbench nets, named after the pins, with VSS on the ground label
NETS = {"VSS": "GND"}

# sanity windows of the operating point, not specification rows
SUPPLY_UA = (5.0, 60.0)
OUTPUT_MV = (50.0, 200.0)

PIN_RECORD = re.compile(r"^B\s+5\s+(?:\S+\s+){4}\{([^}]*)\}", re.M)
PROPERTY   = re.compile(r"(\w+)=(\S+)")


class SymbolError(AssertionError):
    """A symbol, netlist or figure that does not hold."""


# ----------------------------------------------------------------- checks --

def symbol_pins(path):
    """[(name, direction)] of a symbol's pin records, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SymbolError(f"no symbol at {path}")
    pins = []
    for record in PIN_RECORD.findall(path.read_text()):
        properties = dict(PROPERTY.findall(record))
        if "name" not in properties or "dir" not in properties:
            raise SymbolError(f"{path.name}: pin record without name or dir: {{{record}}}")
        pins.append((properties["name"], properties["dir"]))
    if not pins:
        raise SymbolError(f"{path.name} holds no pins")
    return pins


def check_pin_order(path, ports):
    """The symbol's pins must be the ports in their order, with the pin table's directions."""
    pins  = symbol_pins(path)
    names = [name for name, _ in pins]
    if names != list(ports):
        raise SymbolError(f"{pathlib.Path(path).name}: pins {names} are not the ports {list(ports)}")
    for name, direction in pins:
        if direction != DIRECTIONS.get(name, "in"):
            raise SymbolError(f"{pathlib.Path(path).name}: pin {name} is {direction}, "
                              f"the pin table has {DIRECTIONS.get(name, 'in')}")
    return names


def subckt_ports(path, name):
    """Ports of the one .subckt line of a cell netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SymbolError(f"no netlist at {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1] == name]
    if len(lines) != 1:
        raise SymbolError(f"{path.name} holds {len(lines)} .subckt lines of {name}")
    return lines[0][2:]


def instance_nets(text, name):
    """Nets of the one X line of a netlist that instantiates a subcircuit."""
    lines = [line.split() for line in text.splitlines()
             if line[:1].upper() == "X" and line.split()[-1] == name]
    if len(lines) != 1:
        raise SymbolError(f"the netlist holds {len(lines)} instances of {name}")
    return lines[0][1:-1]


def within(name, value, window):
    low, high = window
    if not low <= value <= high:
        raise SymbolError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


# ---------------------------------------------------------------- netlist --

def xschem_netlist(schematic, folder):
    """Netlists a schematic with xschem in batch mode into folder and returns the text."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH, so the symbol cannot be netlisted")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # device library of xschem's own installation, then this folder's symbols
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH ${{XSCHEM_SHAREDIR}}/xschem_library/devices:{SYMBOLS}\n")
    output  = folder / "ccia_tb.spice"
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-r",
               "-o", str(folder), "-N", output.name, str(schematic)]

    # xschem creates its own folder under HOME, so HOME points into the run folder
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(folder)
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"xschem wrote no netlist (exit {result.returncode}): {result.stdout}{result.stderr}")
    return output.read_text()


def deck(netlist, kit):
    """The testbench netlist with the tt models, the cells and one operating point."""
    body = [line for line in netlist.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(
        ["ccia symbol testbench, operating point at tt",
         f".lib {kit / ngspice.MODELS} {ngspice.section('tt')}"]
        + [f".include {CELLS / block}.spice" for block in BLOCKS]
        + [".temp 27"]
        + body
        + [".control",
           "set num_threads=1",
           "op",
           "let drawn_vdd = -i(vdd)",
           "let drawn_ref = -i(vref)",
           "let idd_ua    = (drawn_vdd * (drawn_vdd gt 0) + drawn_ref * (drawn_ref gt 0)) * 1e6",
           "let vod_mv    = (v(outp) - v(outn)) * 1e3",
           "print idd_ua vod_mv",
           ".endc",
           ".end", ""])


def figure(name, output):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if match is None:
        raise SymbolError(f"ngspice printed no {name}")
    return ngspice.number(name, match[1], error=SymbolError)


# --------------------------------------------------------------- fixtures --

@pytest.fixture(scope="module")
def cells():
    """The cell netlists under build/cells, built by make when absent or stale."""
    done = subprocess.run(["make", "netlists", f"PYTHON={sys.executable}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode != 0:
        pytest.fail(f"make netlists failed: {done.stdout}{done.stderr}")
    for block in BLOCKS:
        if not (CELLS / f"{block}.spice").is_file():
            pytest.fail(f"make netlists wrote no {block}.spice")
    return CELLS


@pytest.fixture(scope="module")
def netlist(cells, tmp_path_factory):
    return xschem_netlist(TESTBENCH, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def operating_point(netlist, tmp_path_factory):
    try:
        kit = ngspice.pdk_root()
        return ngspice.run(deck(netlist, kit), tmp_path_factory.mktemp("ngspice"), "ccia_tb.sp", kit, "ccia_tb")
    except ngspice.SimulationError as error:
        pytest.fail(str(error))


# ---------------------------------------------------------------- symbol --

def test_symbol_pins_are_the_ports_of_the_sizing_file_and_the_netlist(cells):
    ports = sizing.load()["ccia"]["ports"]
    assert check_pin_order(SYMBOL, ports) == ports
    assert subckt_ports(cells / "ccia.spice", "ccia") == ports


def test_testbench_instantiates_ccia_with_the_pins_in_order(netlist):
    ports = [name for name, _ in symbol_pins(SYMBOL)]
    assert instance_nets(netlist, "ccia") == [NETS.get(port, port.lower()) for port in ports]

    # a symbol that xschem descends into writes an empty .subckt ccia over the cell's own
    assert not re.search(r"^\.subckt\s+ccia\b", netlist, re.M | re.I)


def test_testbench_holds_no_models(netlist):
    assert not re.search(r"^\s*\.(lib|include|model)\b", netlist, re.M | re.I)


# ------------------------------------------------------- operating point --

def test_operating_point_draws_a_sane_supply_current(operating_point):
    within("idd_ua", figure("idd_ua", operating_point), SUPPLY_UA)


def test_operating_point_output_follows_the_input_sign(operating_point):
    # 10 mV in at a gain near 10, with OUTP above OUTN for INP above INN
    within("vod_mv", figure("vod_mv", operating_point), OUTPUT_MV)


# ------------------------------------------------------------- bad input --

def garbled(tmp_path, old, new):
    text = SYMBOL.read_text()
    assert old in text
    copy = tmp_path / "ccia.sym"
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_symbol_with_a_pin_missing_fails_the_pin_order(tmp_path):
    copy = garbled(tmp_path, "B 5 -102.5 57.5 -97.5 62.5 {name=CODE2 dir=in}\n", "")
    with pytest.raises(SymbolError, match="are not the ports"):
        check_pin_order(copy, sizing.load()["ccia"]["ports"])


def test_symbol_with_two_pins_swapped_fails_the_pin_order(tmp_path):
    copy = garbled(tmp_path, "{name=INP dir=in}", "{name=SWAP dir=in}")
    text = copy.read_text().replace("{name=INN dir=in}", "{name=INP dir=in}")
    copy.write_text(text.replace("{name=SWAP dir=in}", "{name=INN dir=in}"))
    with pytest.raises(SymbolError, match="are not the ports"):
        check_pin_order(copy, sizing.load()["ccia"]["ports"])


def test_symbol_with_a_wrong_direction_fails(tmp_path):
    copy = garbled(tmp_path, "{name=OUTP dir=out}", "{name=OUTP dir=in}")
    with pytest.raises(SymbolError, match="pin OUTP is in"):
        check_pin_order(copy, sizing.load()["ccia"]["ports"])


def test_missing_or_garbled_symbol_fails(tmp_path):
    with pytest.raises(SymbolError, match="no symbol"):
        symbol_pins(tmp_path / "absent.sym")
    copy = garbled(tmp_path, "{name=VSS dir=inout}", "{dir=inout}")
    with pytest.raises(SymbolError, match="without name"):
        symbol_pins(copy)


@pytest.mark.parametrize("text", ["V1 a 0 1\n", "X1 a b ccia\nX2 c d ccia\n"])
def test_netlist_without_exactly_one_ccia_fails(text):
    with pytest.raises(SymbolError, match="instances of ccia"):
        instance_nets(text, "ccia")


@pytest.mark.parametrize("value, window", [(4.99, SUPPLY_UA), (60.01, SUPPLY_UA),
                                           (49.9, OUTPUT_MV), (200.1, OUTPUT_MV), (-103.0, OUTPUT_MV)])
def test_figure_just_outside_its_window_fails(value, window):
    with pytest.raises(SymbolError, match="lies outside"):
        within("figure", value, window)


@pytest.mark.parametrize("value, window", [(5.0, SUPPLY_UA), (60.0, SUPPLY_UA), (50.0, OUTPUT_MV), (200.0, OUTPUT_MV)])
def test_figure_on_its_window_edge_holds(value, window):
    assert within("figure", value, window) == value


def test_missing_figure_fails():
    with pytest.raises(SymbolError, match="no idd_ua"):
        figure("idd_ua", "vod_mv = 1.0e+02\n")
    with pytest.raises(SymbolError, match="not a number"):
        figure("idd_ua", "idd_ua = nan(ind)\n")
