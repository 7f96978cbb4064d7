# ---------------------------------------------------------------------------
# test_equations.py   paper's equations and sizing forms against hand numbers
# ---------------------------------------------------------------------------

import cmath
import copy
import math
import pathlib
import tomllib

import pytest

from potwell.analysis import equations

CASES = pathlib.Path(__file__).parent / "cases"
TABLE = tomllib.loads((CASES / "devices_tt.toml").read_text())


def edited(change):
    table = copy.deepcopy(TABLE)
    change(table)
    return table


# ------------------------------------------------------------------ paper --

def test_eq2_matched_pairs_reduce_to_parallel_gm():
    # gm5 = gm1 = 40u and gm6 = gm2 = 30u: the second term vanishes, 1/(30u + 30u) = 16667 ohm
    assert equations.rx_eq2(40e-6, 30e-6, 40e-6, 30e-6, 1e-6, 2e-6) == pytest.approx(16666.7, rel=1e-4)


def test_eq2_mismatch_term_at_one_point():
    # 1/80u = 12500; ISS/(Ix 80u) (40/20 - 40/40) = 1u/(2u 80u) = 6250; Rx = 6250 ohm
    assert equations.rx_eq2(40e-6, 40e-6, 20e-6, 40e-6, 1e-6, 2e-6) == pytest.approx(6250.0, rel=1e-6)


def test_eq3_at_one_point():
    # 8 kn ISS = 8 x 1.17e-3 x 1.8e-6 = 1.6848e-8, sqrt = 1.2980e-4, Rx = 7704 ohm
    assert equations.rx_eq3(1.17e-3, 1.8e-6) == pytest.approx(7704.2, rel=1e-4)


def test_eq3_takes_kn_as_u_cox_w_over_l():
    # square law gm = sqrt(2 u_cox (W/L) ID) = sqrt(2 x 1.17e-3 x 1.8e-6) = 64.90 uA/V
    # 1/(2 gm) = 7704 ohm, so kn = u_cox W/L and not half of it
    gm = math.sqrt(2 * 1.17e-3 * 1.8e-6)
    assert gm == pytest.approx(64.90e-6, rel=1e-3)
    assert equations.rx_eq3(1.17e-3, 1.8e-6) == pytest.approx(1 / (2 * gm), rel=1e-9)
    assert equations.rx_eq3(1.17e-3 / 2, 1.8e-6) == pytest.approx(math.sqrt(2) / (2 * gm), rel=1e-9)


def test_square_law_of_unlike_pair_at_one_point():
    # gm2 = sqrt(2 x 1.17e-3 x 1.8e-6) = 64.90 uA/V, gm6 = sqrt(2 x 5.6e-4 x 1.8e-6) = 44.90 uA/V
    # Rx = 1/109.80 uA/V = 9107 ohm
    assert equations.rx_square_law(1.17e-3, 5.6e-4, 1.8e-6) == pytest.approx(9107.5, rel=1e-4)
    assert equations.rx_square_law(1e-3, 1e-3, 2e-6) == pytest.approx(equations.rx_eq3(1e-3, 2e-6), rel=1e-12)


def test_eq7_at_one_point():
    # u_cox (W/L)(VC - 2 Vth) = 1.17e-4 x 0.12 x (3.3 - 1.28) = 2.836e-5 S, RA = 35.26 kohm
    assert equations.ra_eq7(1.17e-4, 0.12, 3.3, 0.64) == pytest.approx(35259.9, rel=1e-4)


def test_eq10_and_differential_gain_at_one_point():
    # 111 k / (2 x 12.3 k) = 4.512, the differential output twice that
    assert equations.gain_eq10(111e3, 12.3e3) == pytest.approx(4.5122, rel=1e-4)
    assert equations.gain_differential(111e3, 12.3e3) == pytest.approx(9.0244, rel=1e-4)


def test_eq18_pole_and_gain_at_one_point():
    # 1/(2 pi x 1 pF x 100 k) = 1.5915 MHz; at the pole |A| = 5/sqrt(2) = 3.536, phase -45 deg
    pole = equations.pole_eq18(100e3, 1e-12)
    assert pole == pytest.approx(1.59155e6, rel=1e-5)
    assert equations.adm_eq18(100e3, 10e3, 1e-12, 0.0) == pytest.approx(5.0, rel=1e-12)
    gain = equations.adm_eq18(100e3, 10e3, 1e-12, pole)
    assert abs(gain) == pytest.approx(3.5355, rel=1e-4)
    assert math.degrees(cmath.phase(gain)) == pytest.approx(-45.0, abs=1e-6)


def test_eq17_at_one_point():
    # alpha (K1 - K2) RA/(2 Rx) = 1 x 1e-3 x 100 k/20 k = 5e-3, and 5e-3/sqrt(2) at the pole
    assert abs(equations.acm_eq17(1.0, 1.0005, 0.9995, 100e3, 10e3, 1e-12, 1e3)) == pytest.approx(5e-3, rel=1e-5)
    assert abs(equations.acm_eq17(1.0, 1.0005, 0.9995, 100e3, 10e3, 1e-12, 1.59155e6)) == pytest.approx(3.5355e-3, rel=1e-4)
    assert equations.acm_eq17(1.0, 1.0, 1.0, 100e3, 10e3, 1e-12, 1e3) == 0


# ----------------------------------------------------------- sizing forms --

def test_thermal_voltage_at_27_c():
    # 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV
    assert equations.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_threshold_with_body_bias():
    # 0.64 + 0.45 (sqrt(2.45) - sqrt(0.8)) = 0.64 + 0.45 x 0.67082 = 0.9419 V
    assert equations.threshold(TABLE, "tt", "nmos", 1.65) == pytest.approx(0.9419, abs=1e-4)
    assert equations.threshold(TABLE, "tt", "nmos", 0.0) == pytest.approx(0.64, abs=1e-12)


def test_ra_single_supply_at_one_point():
    # 1.17e-4 x 0.12 x (3.3 - 1.65 - 0.9419) = 9.942e-6 S, RA = 100.58 kohm
    assert equations.ra_sizing(TABLE, "tt", 0.12, 3.3, 1.65) == pytest.approx(100582, rel=1e-4)


def test_ra_sizing_takes_the_triode_fit_where_given():
    # 1.364e-4 x 0.12 x (3.3 - 1.65 - 1.0482) = 9.850e-6 S, RA = 101.52 kohm
    table = edited(lambda t: t["tt"]["nmos"].update(u_cox_triode=1.364e-4, vth_triode=1.0482))
    assert equations.ra_sizing(table, "tt", 0.12, 3.3, 1.65) == pytest.approx(101521, rel=1e-4)
    assert equations.triode_fit(table, "tt", 1.65)[2] == "triode fit"
    assert equations.triode_fit(TABLE, "tt", 1.65)[2] == "saturation fit"


def test_triode_fit_half_given_or_at_another_bias_fails():
    table = edited(lambda t: t["tt"]["nmos"].update(u_cox_triode=1.364e-4))
    with pytest.raises(ValueError, match="u_cox_triode without its partner"):
        equations.ra_sizing(table, "tt", 0.12, 3.3, 1.65)
    table = edited(lambda t: (t["tt"]["nmos"].update(u_cox_triode=1.364e-4, vth_triode=1.0482),
                              t.update(reference={"vsb_ref": 1.5})))
    with pytest.raises(ValueError, match="VSB = 1.5 V, not at VREF = 1.65 V"):
        equations.ra_sizing(table, "tt", 0.12, 3.3, 1.65)


def test_ekv_rx_of_the_loop_at_one_point():
    # VT = 25.865 mV at 27 C, ISS = 1.8 uA
    # M2: Is = 2 x 1.15 x 1.17e-3 x VT^2 = 1.8003 uA, IC = 1.000,
    #     gms = (1.8u/25.865m) x 2/(1 + sqrt(5.000)) = 69.59u x 0.6180 = 43.01 uA/V
    # M6: Is = 2 x 1.2 x 5.6e-4 x VT^2 = 0.8991 uA, IC = 2.002,
    #     gms = 69.59u x 2/(1 + sqrt(9.008)) = 69.59u x 0.4999 = 34.79 uA/V
    # Rx = 1/77.80 uA/V = 12.854 kohm
    assert equations.specific_current(1.15, 1.17e-3, 27) == pytest.approx(1.8003e-6, rel=1e-4)
    assert equations.inversion_coefficient(1.8e-6, 1.2, 5.6e-4, 27) == pytest.approx(2.002, rel=1e-3)
    assert equations.gms_ekv(1.8e-6, 1.15, 1.17e-3, 27) == pytest.approx(43.01e-6, rel=1e-3)
    assert equations.rx_sizing(TABLE, "tt", 1.8e-6, 10, 20) == pytest.approx(12854, rel=1e-3)


def test_ekv_reduces_to_eq3_with_body_factor_in_strong_inversion():
    # IC near 1e5: gms = sqrt(2 n k ID) within 0.3%
    rx = equations.rx_ekv(0.1, 1.15, 1e-3, 1.15, 1e-3, 27)
    assert rx == pytest.approx(equations.rx_eq3(1.15 * 1e-3, 0.1), rel=3e-3)


def test_ekv_reduces_to_vt_over_2id_in_weak_inversion():
    # VT/(2 ID) = 25.865 mV / 2 pA = 1.2932e10 ohm
    assert equations.rx_ekv(1e-12, 1.15, 1e-3, 1.2, 5e-4, 27) == pytest.approx(1.2932e10, rel=1e-4)


@pytest.mark.parametrize("coefficient, name", [
    (0.099, "weak"), (0.1, "moderate"), (10.0, "moderate"), (10.01, "strong"),
])
def test_region_bounds(coefficient, name):
    assert equations.region(coefficient) == name


# ---------------------------------------------------------- garbled input --

@pytest.mark.parametrize("call, message", [
    (lambda: equations.rx_eq3(1.17e-3, -1.8e-6),                    "ISS must be positive"),
    (lambda: equations.rx_eq3(0.0, 1.8e-6),                         "kn must be positive"),
    (lambda: equations.rx_square_law(1e-3, 5e-4, -1e-6),            "ISS must be positive"),
    (lambda: equations.gms_ekv(-1e-6, 1.15, 1e-3, 27),              "ID must be positive"),
    (lambda: equations.rx_sizing(TABLE, "tt", -1.8e-6, 10, 20),     "ID must be positive"),
    (lambda: equations.rx_eq2(40e-6, 40e-6, 40e-6, 30e-6, 1e-6, 0), "Ix must not be zero"),
    (lambda: equations.rx_eq2(40e-6, -4e-6, 40e-6, 30e-6, 1e-6, 1), "gm2 must be positive"),
    (lambda: equations.specific_current(0.9, 1e-3, 27),             "n must be 1 or more"),
    (lambda: equations.thermal_voltage(-300),                       "absolute zero"),
    (lambda: equations.acm_eq17(1, 1, 1, 1e5, 1e4, 1e-12, -1),      "frequency"),
    (lambda: equations.pole_eq18(1e5, 0),                           "Cb must be positive"),
    (lambda: equations.gain_eq10(1e5, float("nan")),                "finite number"),
    (lambda: equations.rx_eq3("1.17m", 1.8e-6),                     "finite number"),
    (lambda: equations.rx_eq3(True, 1.8e-6),                        "finite number"),
])
def test_garbled_numbers_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_vc_below_threshold_fails():
    # VREF + Vth(1.65) = 2.592 V
    with pytest.raises(ValueError, match="below VREF \\+ Vth"):
        equations.ra_sizing(TABLE, "tt", 0.12, 2.55, 1.65)
    with pytest.raises(ValueError, match="below VREF \\+ Vth"):
        equations.ra_single_supply(1.17e-4, 0.12, 2.5, 1.65, 0.94)
    with pytest.raises(ValueError, match="below 2 Vth"):
        equations.ra_eq7(1.17e-4, 0.12, 1.2, 0.64)


@pytest.mark.parametrize("change, call, message", [
    (lambda t: t["tt"]["nmos"].pop("n_ref"), "rx", "no key 'n_ref'"),
    (lambda t: t["tt"]["pmos"].pop("u_cox"), "rx", "no key 'u_cox'"),
    (lambda t: t["tt"]["nmos"].pop("temp"),  "rx", "no key 'temp'"),
    (lambda t: t["tt"]["nmos"].pop("gamma"), "ra", "no key 'gamma'"),
    (lambda t: t["tt"]["nmos"].pop("vth0"),  "ra", "no key 'vth0'"),
    (lambda t: t["tt"].pop("pmos"),          "rx", "no pmos entry"),
    (lambda t: t.pop("tt"),                  "ra", "no corner 'tt'"),
    (lambda t: t["tt"]["nmos"].update(u_cox="117u"), "rx", "finite number"),
    (lambda t: t["tt"]["pmos"].update(temp=85),      "rx", "different temperatures"),
])
def test_missing_or_garbled_table_key_fails(change, call, message):
    table = edited(change)
    with pytest.raises(ValueError, match=message):
        if call == "rx":
            equations.rx_sizing(table, "tt", 1.8e-6, 10, 20)
        else:
            equations.ra_sizing(table, "tt", 0.12, 3.3, 1.65)


# ------------------------------------------------------------------- noise --

KT4_27 = 4 * 1.380649e-23 * 300.15

NOISE_ENTRY = {"u_cox": 1e-4, "kf_a": 4e-10, "kf_b": 2e-11, "ef": 1.0}


def test_inversion_charge_at_two_points():
    assert equations.inversion_charge(2.0) == pytest.approx(1.0)
    assert equations.inversion_charge(0.75) == pytest.approx(0.5)


def test_thermal_drain_tends_to_shot_noise_in_weak_inversion():
    drain = 1e-12
    assert equations.thermal_drain(drain, 1.3, 1e-3, 27) == pytest.approx(2 * 1.602176634e-19 * drain, rel=1e-4, abs=0)


def test_thermal_drain_tends_to_two_thirds_in_strong_inversion():
    drain, n, k = 1e-2, 1.2, 1e-4
    gms = equations.gms_ekv(drain, n, k, 27)
    assert equations.thermal_drain(drain, n, k, 27) == pytest.approx(KT4_27 * gms * 2 / 3, rel=0.02, abs=0)


def test_thermal_resistor_at_one_point():
    assert equations.thermal_resistor(100e3, 27) == pytest.approx(KT4_27 / 100e3, rel=1e-9, abs=0)


def test_gm_is_gms_over_n():
    assert equations.gm_ekv(1e-6, 1.25, 1e-3, 27) == pytest.approx(equations.gms_ekv(1e-6, 1.25, 1e-3, 27) / 1.25)


def test_flicker_gate_at_one_point():
    # IC = 2 gives q = 1, so Svg = (4e-10 + 2e-11) / (10 * 1 * 1000)
    k = 1e-4 * 10
    drain = 2 * equations.specific_current(1.2, k, 27)
    value = equations.flicker_gate(NOISE_ENTRY, drain, 1.2, 10.0, 1.0, 27, 1e3)
    assert value == pytest.approx(4.2e-10 / 1e4, rel=1e-9, abs=0)


def test_flicker_band_with_unit_exponent_is_a_logarithm():
    drain = 1e-6
    at_one = equations.flicker_gate(NOISE_ENTRY, drain, 1.2, 10.0, 1.0, 27, 1.0)
    assert equations.flicker_band(NOISE_ENTRY, drain, 1.2, 10.0, 1.0, 27, 0.5, 150.0) == \
        pytest.approx(at_one * math.log(300.0), rel=1e-9, abs=0)


def test_flicker_band_with_another_exponent_is_a_power_law():
    entry = dict(NOISE_ENTRY, ef=1.2)
    drain = 1e-6
    at_one = equations.flicker_gate(entry, drain, 1.2, 10.0, 1.0, 27, 1.0)
    expected = at_one * (150.0 ** -0.2 - 0.5 ** -0.2) / -0.2
    found = equations.flicker_band(entry, drain, 1.2, 10.0, 1.0, 27, 0.5, 150.0)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("low, high", [(150.0, 0.5), (10.0, 10.0), (0.0, 10.0)])
def test_flicker_band_refuses_an_empty_band(low, high):
    with pytest.raises(ValueError):
        equations.flicker_band(NOISE_ENTRY, 1e-6, 1.2, 10.0, 1.0, 27, low, high)


def test_flicker_gate_refuses_a_missing_coefficient():
    entry = {key: value for key, value in NOISE_ENTRY.items() if key != "kf_b"}
    with pytest.raises(ValueError, match="kf_b"):
        equations.flicker_gate(entry, 1e-6, 1.2, 10.0, 1.0, 27, 1e3)
