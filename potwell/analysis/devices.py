# ---------------------------------------------------------------------------
# devices.py   reads and checks the fitted device table
# ---------------------------------------------------------------------------

import math
import pathlib

from potwell import tables
from potwell.analysis import common

DEFAULT = pathlib.Path(__file__).with_name("devices.toml")
DEVICES = ("nmos", "pmos")

# sane ranges of every key, (low, high), both ends included
REFERENCE = {
    "w":          (0.1, 100.0),
    "l":          (0.1, 100.0),
    "vds":        (0.0, 3.3),
    "vsb_ref":    (0.0, 3.3),
    "id_min":     (1e-13, 1e-3),
    "id_max":     (1e-13, 1e-3),
    "gms_id_min": (1e-13, 1e-3),
    "gms_id_max": (1e-13, 1e-3),
    "w_triode":   (0.1, 100.0),
    "l_triode":   (0.1, 100.0),
    "vds_triode": (0.0, 0.5),
    "vgs_low":    (0.0, 3.3),
    "vgs_high":   (0.0, 3.3),
    "noise_id_min": (1e-13, 1e-3),
    "noise_id_max": (1e-13, 1e-3),
    "noise_f_low":  (1e-3, 1e6),
    "noise_f_high": (1e-3, 1e6),
}

FIGURES = {
    "temp":    common.TEMPS,
    "u_cox":   (1e-6, 1e-3),
    "vth0":    (0.1, 1.5),
    "gamma":   (0.05, 2.0),
    "phi":     (0.2, 2.0),
    "n0":      (1.0, 2.5),
    "n_ref":   (1.0, 2.5),
    "id_err":  (0.0, 1.0),
    "vth_err": (0.0, 0.1),
    "gms_err": (0.0, 1.0),
}

# the triode resistors are nmos, so only the nmos tables hold the triode fit
TRIODE = {
    "u_cox_triode": (1e-6, 1e-3),
    "vth_triode":   (0.1, 2.0),
    "ra_err":       (0.0, 1.0),
    "ra_err_vth":   (0.0, 10.0),
    "ra_err_sat":   (0.0, 10.0),
}

# flicker noise referred to the gate, both types
NOISE = {
    "kf_a":   (1e-12, 1e-7),
    "kf_b":   (-1e-7, 1e-7),
    "ef":     (0.5, 1.5),
    "kf_err": (0.0, 1.0),
}

KEYS = {"nmos": {**FIGURES, **TRIODE, **NOISE}, "pmos": {**FIGURES, **NOISE}}


class DeviceTableError(ValueError):
    """The device table or the corner list is missing, garbled or out of range."""


# ----------------------------------------------------------------- helpers --

def _read(path, what):
    return tables.read(path, what, DeviceTableError)


def _table(entry, keys, where):
    if not isinstance(entry, dict):
        raise DeviceTableError(f"{where}: not a table")
    values = {key: common.number(entry, key, *keys[key], where, DeviceTableError) for key in keys}
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise DeviceTableError(f"{where}: unknown key {', '.join(unknown)}")
    return values


# ------------------------------------------------------------------ reader --

def load(path=DEFAULT, limits=common.LIMITS):
    """The device table as {'reference': {...}, corner: {device: {...}}}."""
    spec = common.corners(limits, DeviceTableError)
    data = _read(path, "device table")
    try:
        return _check(data, spec)
    except DeviceTableError as error:
        raise DeviceTableError(f"device table {path}: {error}") from None


def _check(data, spec):
    if "reference" not in data:
        raise DeviceTableError("missing [reference]")
    reference = _table(data["reference"], REFERENCE, "[reference]")
    for low, high in (("id_min", "id_max"), ("gms_id_min", "gms_id_max"), ("vgs_low", "vgs_high"),
                      ("noise_id_min", "noise_id_max"), ("noise_f_low", "noise_f_high")):
        if not reference[low] < reference[high]:
            raise DeviceTableError(f"[reference]: '{low}' must lie below '{high}'")
    table = {"reference": reference}

    for corner, conditions in spec.items():
        if corner not in data:
            raise DeviceTableError(f"missing corner {corner}")
        entry = data[corner]
        if not isinstance(entry, dict):
            raise DeviceTableError(f"[{corner}]: not a table")
        table[corner] = {}
        for device in DEVICES:
            where = f"[{corner}.{device}]"
            if device not in entry:
                raise DeviceTableError(f"missing {where}")
            values = _table(entry[device], KEYS[device], where)
            if values["temp"] != conditions["temp"]:
                raise DeviceTableError(f"{where}: temp {values['temp']:g} is not the corner's "
                                       f"{conditions['temp']:g} C")
            table[corner][device] = values
        unknown = sorted(set(entry) - set(DEVICES))
        if unknown:
            raise DeviceTableError(f"[{corner}]: unknown device {', '.join(unknown)}")

    unknown = sorted(set(data) - set(spec) - {"reference"})
    if unknown:
        raise DeviceTableError(f"unknown corner {', '.join(unknown)}")
    return table


# --------------------------------------------------------------- equations --

def vth(table, corner, device, vsb):
    """Threshold at a source-body voltage; pmos figures are magnitudes."""
    try:
        entry = table[corner][device]
    except KeyError:
        raise DeviceTableError(f"no device {device} at corner {corner}") from None
    phi = entry["phi"]
    if phi + vsb < 0:
        raise DeviceTableError(f"vsb = {vsb:g} V forward-biases the source junction beyond phi")
    return entry["vth0"] + entry["gamma"] * (math.sqrt(phi + vsb) - math.sqrt(phi))
