# ---------------------------------------------------------------------------
# equations.py   the paper's equations and the single-supply sizing forms
# ---------------------------------------------------------------------------

# Units are SI throughout: A, V, ohm, F, Hz, and A/V2 for u_cox and k.
# Equation numbers are those of "Voltage- and current-controlled high CMRR
# instrumentation amplifier using CMOS current conveyors", Sections 2 and 3.

import math

from potwell.analysis import devices

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# inversion coefficient bounds of the regions
WEAK   = 0.1
STRONG = 10.0


# ------------------------------------------------------------------ inputs --

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value, unit):
    number = _number(name, value)
    if not number > 0:
        raise ValueError(f"{name} must be positive ({unit}), not {value!r}")
    return number


def _nonzero(name, value):
    number = _number(name, value)
    if number == 0:
        raise ValueError(f"{name} must not be zero")
    return number


def device(table, corner, kind):
    """One device's parameters from a table {corner: {kind: {...}}}."""
    if not isinstance(table, dict) or corner not in table:
        raise ValueError(f"device table has no corner {corner!r}")
    entry = table[corner]
    if not isinstance(entry, dict) or kind not in entry or not isinstance(entry[kind], dict):
        raise ValueError(f"device table has no {kind} entry at corner {corner!r}")
    return entry[kind]


def parameter(params, key):
    if not isinstance(params, dict) or key not in params:
        raise ValueError(f"device table entry has no key {key!r}")
    return _number(key, params[key])


# ------------------------------------------------------- paper, Section 2 --

def rx_eq2(gm1, gm2, gm5, gm6, iss, ix):
    """Eq. (2): X resistance of the translinear loop, in ohm, from gm in A/V and currents in A."""
    gm1 = _positive("gm1", gm1, "A/V")
    gm2 = _positive("gm2", gm2, "A/V")
    gm5 = _positive("gm5", gm5, "A/V")
    gm6 = _positive("gm6", gm6, "A/V")
    iss = _positive("ISS", iss, "A")
    ix  = _nonzero("Ix", ix)
    total = gm6 + gm2
    return 1 / total - iss / (ix * total) * (gm6 / gm5 - gm2 / gm1)


def rx_eq3(kn, iss):
    """Eq. (3): Rx = 1/sqrt(8 kn ISS) in ohm, kn = u_cox W/L in A/V2, ISS in A.

    The paper's square law (Eq. 5) gives gm = sqrt(2 u_cox (W/L) ID), so
    Rx = 1/(2 gm) equals 1/sqrt(8 kn ISS) only with kn = u_cox W/L. With
    kn = (1/2) u_cox W/L the form would read high by sqrt(2).
    """
    kn  = _positive("kn", kn, "A/V2")
    iss = _positive("ISS", iss, "A")
    return 1 / math.sqrt(8 * kn * iss)


def rx_square_law(k2, k6, iss):
    """Eq. (2) with gm5 = gm1 and gm6 = gm2 kept apart, square law, in ohm.

    k2 and k6 are u_cox W/L of M2 and M6 in A/V2. It equals Eq. (3) when
    k2 = k6, which the paper's sizing gives and ours does not.
    """
    k2  = _positive("k2", k2, "A/V2")
    k6  = _positive("k6", k6, "A/V2")
    iss = _positive("ISS", iss, "A")
    return 1 / (math.sqrt(2 * k2 * iss) + math.sqrt(2 * k6 * iss))


# ------------------------------------------------------- paper, Section 3 --

def ra_eq7(u_cox, w_over_l, vc, vth):
    """Eq. (7): RA = 1/(u_cox (W/L)(VC - 2 Vth)) in ohm, both sources at ground."""
    u_cox    = _positive("u_cox", u_cox, "A/V2")
    w_over_l = _positive("W/L", w_over_l, "ratio")
    vc       = _number("VC", vc)
    vth      = _number("Vth", vth)
    if not vc > 2 * vth:
        raise ValueError(f"VC = {vc:g} V is below 2 Vth = {2 * vth:g} V, so Eq. (7) has no triode resistance")
    return 1 / (u_cox * w_over_l * (vc - 2 * vth))


def gain_eq10(ra, rx):
    """Eq. (10): single-ended low-frequency gain RA/(2 Rx), in V/V."""
    ra = _positive("RA", ra, "ohm")
    rx = _positive("Rx", rx, "ohm")
    return ra / (2 * rx)


def acm_eq17(alpha, k1, k2, ra, rx, cb, frequency):
    """Eq. (17): common-mode gain alpha (K1 - K2) RA/(2 Rx (1 + s Cb RA)) at s = j 2 pi f."""
    alpha     = _number("alpha", alpha)
    k1        = _number("K1", k1)
    k2        = _number("K2", k2)
    ra        = _positive("RA", ra, "ohm")
    rx        = _positive("Rx", rx, "ohm")
    cb        = _positive("Cb", cb, "F")
    frequency = _number("frequency", frequency)
    if frequency < 0:
        raise ValueError(f"frequency must be 0 or more (Hz), not {frequency!r}")
    s = 2j * math.pi * frequency
    return alpha * (k1 - k2) * ra / (2 * rx * (1 + s * cb * ra))


def adm_eq18(ra, rx, cb, frequency):
    """Eq. (18): differential gain RA/(2 Rx) with its pole, at s = j 2 pi f."""
    return acm_eq17(1.0, 1.0, 0.0, ra, rx, cb, frequency)


def pole_eq18(ra, cb):
    """Pole of Eq. (18), 1/(2 pi Cb RA), in Hz."""
    ra = _positive("RA", ra, "ohm")
    cb = _positive("Cb", cb, "F")
    return 1 / (2 * math.pi * cb * ra)


# ------------------------------------------------------------ sizing forms --

def thermal_voltage(temp):
    """kT/q in V at temp in C."""
    kelvin = _number("temp", temp) + KELVIN
    if not kelvin > 0:
        raise ValueError(f"temp = {temp!r} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def ra_single_supply(u_cox, w_over_l, vc, vref, vth):
    """RA with the source at REF and the body at VSS, in ohm; vth is Vth(VSB = VREF)."""
    u_cox    = _positive("u_cox", u_cox, "A/V2")
    w_over_l = _positive("W/L", w_over_l, "ratio")
    vc       = _number("VC", vc)
    vref     = _number("VREF", vref)
    vth      = _number("Vth", vth)
    overdrive = vc - vref - vth
    if not overdrive > 0:
        raise ValueError(f"VC = {vc:g} V is below VREF + Vth = {vref + vth:g} V, so the device is not a triode resistor")
    return 1 / (u_cox * w_over_l * overdrive)


def gain_differential(ra, rx):
    """Differential gain RA/Rx of the two Z outputs into the triode pair, in V/V."""
    ra = _positive("RA", ra, "ohm")
    rx = _positive("Rx", rx, "ohm")
    return ra / rx


def specific_current(n, k, temp):
    """Is = 2 n k VT^2 in A, with k = u_cox W/L in A/V2."""
    n = _positive("n", n, "slope factor")
    k = _positive("k", k, "A/V2")
    if n < 1:
        raise ValueError(f"n must be 1 or more, not {n!r}")
    return 2 * n * k * thermal_voltage(temp) ** 2


def inversion_coefficient(drain, n, k, temp):
    """IC = ID/Is, with ID in A."""
    drain = _positive("ID", drain, "A")
    return drain / specific_current(n, k, temp)


def gms_ekv(drain, n, k, temp):
    """Source transconductance (ID/VT) 2/(1 + sqrt(1 + 4 IC)) in A/V."""
    coefficient = inversion_coefficient(drain, n, k, temp)
    return drain / thermal_voltage(temp) * 2 / (1 + math.sqrt(1 + 4 * coefficient))


def rx_ekv(iss, n2, k2, n6, k6, temp):
    """Rx = 1/(gms2 + gms6) in ohm, all-region, with k = u_cox W/L of M2 and M6.

    In strong inversion gms tends to sqrt(2 n k ID), which is Eq. (3) with
    the body factor n.
    """
    return 1 / (gms_ekv(iss, n2, k2, temp) + gms_ekv(iss, n6, k6, temp))


def rx_sizing(table, corner, iss, w_over_l2, w_over_l6):
    """The loop's Rx in ohm from the table's nmos (M2) and pmos (M6) entries."""
    nmos = device(table, corner, "nmos")
    pmos = device(table, corner, "pmos")
    temp = parameter(nmos, "temp")
    if parameter(pmos, "temp") != temp:
        raise ValueError(f"nmos and pmos entries at {corner} are at different temperatures")
    w_over_l2 = _positive("W/L of M2", w_over_l2, "ratio")
    w_over_l6 = _positive("W/L of M6", w_over_l6, "ratio")
    return rx_ekv(iss,
                  parameter(nmos, "n_ref"), parameter(nmos, "u_cox") * w_over_l2,
                  parameter(pmos, "n_ref"), parameter(pmos, "u_cox") * w_over_l6,
                  temp)


def threshold(table, corner, kind, vsb):
    """Vth at a source-body voltage in V, from the table's body-effect fit."""
    params = device(table, corner, kind)
    for key in ("vth0", "gamma", "phi"):
        parameter(params, key)
    return devices.vth(table, corner, kind, _number("VSB", vsb))


def triode_fit(table, corner, vref):
    """u_cox and Vth(VSB = VREF) of the RA form, and the fit they come from.

    A table that holds a triode fit of its own (u_cox_triode, vth_triode,
    taken with the source at vsb_ref) gives both; the saturation fit's u_cox
    and body-effect Vth serve otherwise. The two are never mixed, because
    the triode fit's u_cox belongs to its own Vth.
    """
    nmos  = device(table, corner, "nmos")
    given = [key for key in ("u_cox_triode", "vth_triode") if key in nmos]
    if len(given) == 1:
        raise ValueError(f"device table entry holds {given[0]} without its partner")
    if not given:
        return parameter(nmos, "u_cox"), threshold(table, corner, "nmos", vref), "saturation fit"
    reference = table.get("reference")
    if isinstance(reference, dict) and "vsb_ref" in reference:
        if abs(parameter(reference, "vsb_ref") - _number("VREF", vref)) > 1e-9:
            raise ValueError(f"the triode fit is taken at VSB = {reference['vsb_ref']:g} V, not at VREF = {vref:g} V")
    return parameter(nmos, "u_cox_triode"), parameter(nmos, "vth_triode"), "triode fit"


def ra_sizing(table, corner, w_over_l, vc, vref):
    """RA of one triode nmos in ohm, source at VREF, body at VSS."""
    u_cox, vth, _ = triode_fit(table, corner, vref)
    return ra_single_supply(u_cox, w_over_l, vc, vref, vth)


def iref_beta_weak(n, temp, k, rb):
    """Iref = n VT ln(K)/RB in A of a beta multiplier in weak inversion, RB in ohm.

    K is the W/L of the pair's source-degenerated device over that of its
    diode, so the pair's gate-source voltages differ by n VT ln(K) across RB.
    """
    n  = _positive("n", n, "slope factor")
    k  = _number("K", k)
    rb = _positive("RB", rb, "ohm")
    if n < 1:
        raise ValueError(f"n must be 1 or more, not {n!r}")
    if not k > 1:
        raise ValueError(f"K must be above 1, not {k!r}, or the pair drops no voltage across RB")
    return n * thermal_voltage(temp) * math.log(k) / rb


def region(coefficient):
    """weak, moderate or strong inversion by IC."""
    coefficient = _positive("IC", coefficient, "ratio")
    if coefficient < WEAK:
        return "weak"
    if coefficient > STRONG:
        return "strong"
    return "moderate"


# ------------------------------------------------------------------- noise --

def inversion_charge(coefficient):
    """Normalised inversion charge q = (sqrt(1 + 4 IC) - 1)/2 at the source."""
    coefficient = _positive("IC", coefficient, "ratio")
    return (math.sqrt(1 + 4 * coefficient) - 1) / 2


def gm_ekv(drain, n, k, temp):
    """Gate transconductance gms/n in A/V, all-region."""
    return gms_ekv(drain, n, k, temp) / _positive("n", n, "slope factor")


def thermal_drain(drain, n, k, temp):
    """Channel thermal noise 4 kT gms (1/2 + 2q/3)/(1 + q) in A2/Hz of a device in saturation.

    The factor runs from 1/2 in weak inversion (2 q ID, shot noise) to 2/3 in
    strong inversion.
    """
    charge = inversion_charge(inversion_coefficient(drain, n, k, temp))
    kelvin = _number("temp", temp) + KELVIN
    return 4 * BOLTZMANN * kelvin * gms_ekv(drain, n, k, temp) * (0.5 + 2 * charge / 3) / (1 + charge)


def thermal_resistor(resistance, temp):
    """4 kT/R in A2/Hz of a resistance in ohm."""
    resistance = _positive("R", resistance, "ohm")
    return 4 * BOLTZMANN * (_number("temp", temp) + KELVIN) / resistance


def flicker_gate(params, drain, n, w, l, temp, frequency):
    """Gate-referred flicker density (kf_a + kf_b q)/(W L f^ef) in V2/Hz, W and L in um.

    params is one device entry of the fitted table (u_cox, kf_a, kf_b, ef);
    q is taken at the device's own current, size and n.
    """
    w, l      = _positive("W", w, "um"), _positive("L", l, "um")
    frequency = _positive("frequency", frequency, "Hz")
    k         = parameter(params, "u_cox") * w / l
    charge    = inversion_charge(inversion_coefficient(drain, n, k, temp))
    ef        = parameter(params, "ef")
    return (parameter(params, "kf_a") + parameter(params, "kf_b") * charge) / (w * l * frequency ** ef)


def flicker_band(params, drain, n, w, l, temp, low, high):
    """The gate-referred flicker density integrated from low to high Hz, in V2."""
    low, high = _positive("low", low, "Hz"), _positive("high", high, "Hz")
    if not high > low:
        raise ValueError(f"the band {low:g} Hz to {high:g} Hz is empty")
    at_one = flicker_gate(params, drain, n, w, l, temp, 1.0)
    ef     = parameter(params, "ef")
    if abs(ef - 1) < 1e-9:
        return at_one * math.log(high / low)
    return at_one * (high ** (1 - ef) - low ** (1 - ef)) / (1 - ef)
