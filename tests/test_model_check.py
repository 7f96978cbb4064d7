# ---------------------------------------------------------------------------
# test_model_check.py   the model check's limits, readers, fit and one run
# ---------------------------------------------------------------------------

import copy
import math
import pathlib
import shutil
import subprocess

import pytest

from potwell.analysis import cmrr_study, common, model_check, ngspice

CASES = pathlib.Path(__file__).parent / "cases" / "model"
MODEL = common.ROOT / "models" / "ccia.va"

StudyError = common.StudyError


def table(name, column):
    return model_check.read_table((CASES / name).read_text(), column)


def recorded():
    return table("figures_tt.csv", "model"), table("figures_tt.csv", "extracted")


def failed(checks):
    return {(check["bench"], check["name"]) for check in checks if not check["passed"]}


def moved(bench, name, change):
    """The recorded model figures with one figure changed."""
    model, extracted = recorded()
    model = copy.deepcopy(model)
    model[bench][name] = change(extracted[bench][name])
    return failed(model_check.judge(model, extracted))


# ------------------------------------------------------------------ limits --

def test_the_recorded_model_is_within_every_limit():
    model, extracted = recorded()
    checks = model_check.judge(model, extracted)
    assert len(checks) == len(model_check.JUDGED)
    assert not failed(checks)


def test_a_gain_off_by_two_fails_at_every_code():
    model, extracted = table("gain_halved.csv", "model"), table("gain_halved.csv", "extracted")
    gains = {("ac_codes", f"gain_db_code{code}") for code in model_check.CODES} | {("ac", "gain_mid_db")}
    assert failed(model_check.judge(model, extracted)) == gains
    assert model["ac"]["gain_mid_db"] - extracted["ac"]["gain_mid_db"] == pytest.approx(-6.05, abs=0.05)


def test_a_pole_nineteen_times_low_fails_the_bandwidth():
    model, extracted = table("pole_low.csv", "model"), table("pole_low.csv", "extracted")
    assert failed(model_check.judge(model, extracted)) == {("ac", "bw_mid_khz")}


def test_a_pole_on_the_wrong_output_fails():
    model, extracted = table("pole_wrong_output.csv", "model"), table("pole_wrong_output.csv", "extracted")
    judged = [row for row in model_check.JUDGED if row[0] in ("ac_codes", "ac")]
    assert ("ac", "bw_mid_khz") in failed(model_check.judge(model, extracted, judged))
    with pytest.raises(StudyError, match="the model figures hold no supply.idd_0_ua"):
        model_check.judge(model, extracted)


def test_a_missing_figure_fails_on_either_side():
    model, extracted = recorded()
    del model["ac_codes"]["gain_db_code7"]
    with pytest.raises(StudyError, match="the model figures hold no ac_codes.gain_db_code7"):
        model_check.judge(model, extracted)
    model, extracted = recorded()
    del extracted["cmrr"]
    with pytest.raises(StudyError, match="the extracted figures hold no cmrr.cmrr_1k_db"):
        model_check.judge(model, extracted)


@pytest.mark.parametrize("step", [0.31, -0.31])
def test_a_gain_just_past_its_limit_fails(step):
    assert moved("ac_codes", "gain_db_code5", lambda value: value + step) == {("ac_codes", "gain_db_code5")}


@pytest.mark.parametrize("step", [0.29, -0.29])
def test_a_gain_just_inside_its_limit_passes(step):
    assert not moved("ac_codes", "gain_db_code5", lambda value: value + step)


@pytest.mark.parametrize("factor, fails", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)])
def test_the_bandwidth_either_side_of_ten_percent(factor, fails):
    assert bool(moved("ac", "bw_mid_khz", lambda value: value * factor)) == fails


@pytest.mark.parametrize("factor, fails", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)])
def test_the_supply_current_either_side_of_five_percent(factor, fails):
    assert bool(moved("supply", "idd_15_ua", lambda value: value * factor)) == fails


@pytest.mark.parametrize("step, fails", [(3.01, True), (-3.01, True), (2.99, False), (-2.99, False)])
def test_the_cmrr_either_side_of_three_db(step, fails):
    assert bool(moved("cmrr", "cmrr_1k_db", lambda value: value + step)) == fails


# ----------------------------------------------------------------- readers --

def test_a_garbled_figures_table_fails():
    with pytest.raises(StudyError, match="no header"):
        model_check.read_table("garbled\n1,2\n", "model")
    with pytest.raises(StudyError, match="ac.bw_mid_khz is not a number"):
        model_check.read_table("bench,figure,model\nac,bw_mid_khz,fast\n", "model")
    with pytest.raises(StudyError, match="twice"):
        model_check.read_table("bench,figure,model\nac,bw_mid_khz,1\nac,bw_mid_khz,2\n", "model")


def extracted_run(root, log, netlist="layout"):
    """A signoff sim folder of the ac bench at tt, with values.csv and one run log."""
    run = root / "ac"
    (run / "spec" / "ac" / "tt").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\ngain_mid,tt,20.1,dB,{netlist}\n")
    (run / "spec" / "ac" / "tt" / "run.log").write_text(log)
    return {"ac": model_check.FIGURES["ac"]}


def test_the_extracted_reader_reads_a_run(tmp_path):
    benches = extracted_run(tmp_path, "gain_mid_db = 2.0175e+01\nbw_mid_khz = 1.3387e+03\n")
    assert model_check.read_extracted(tmp_path, benches) == {"ac": {"gain_mid_db": 20.175, "bw_mid_khz": 1338.7}}


def test_the_extracted_reader_reads_a_whole_sign_off_run(tmp_path):
    benches = extracted_run(tmp_path, "gain_mid_db = 2.0175e+01\nbw_mid_khz = 1.3387e+03\n")
    assert model_check.read_extracted(tmp_path / "ac", benches, shared=True)["ac"]["gain_mid_db"] == 20.175


def test_a_missing_sign_off_run_fails(tmp_path, capsys):
    assert model_check.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "run make signoff first" in capsys.readouterr().err


def test_a_garbled_or_short_run_log_fails(tmp_path):
    benches = extracted_run(tmp_path / "garbled", "gain_mid_db = 2.0175e+01\nbw_mid_khz = fast\n")
    with pytest.raises(StudyError, match="bw_mid_khz is not a number"):
        model_check.read_extracted(tmp_path / "garbled", benches)
    benches = extracted_run(tmp_path / "short", "gain_mid_db = 2.0175e+01\n")
    with pytest.raises(StudyError, match="bw_mid_khz missing"):
        model_check.read_extracted(tmp_path / "short", benches)


def test_a_schematic_run_or_no_table_fails(tmp_path):
    benches = extracted_run(tmp_path, "gain_mid_db = 20\nbw_mid_khz = 1300\n", netlist="schematic")
    with pytest.raises(StudyError, match="not on the extracted one alone"):
        model_check.read_extracted(tmp_path, benches)
    (tmp_path / "ac" / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="no .*values.csv"):
        model_check.read_extracted(tmp_path, benches)


# -------------------------------------------------------------------- seed --

def test_the_seed_parameters_give_its_cmrr_by_the_hand_form():
    seed = model_check.seed_parameters({"acm_lin": 1.2e-3, "adm_lin": 9.5})
    assert (seed["k1"] + seed["k2"]) / 2 == pytest.approx(1.0)
    assert cmrr_study.hand_cmrr(seed["k1"], seed["k2"])[0] == pytest.approx(20 * math.log10(9.5 / 1.2e-3))
    with pytest.raises(StudyError, match="no K1 - K2"):
        model_check.seed_parameters({"acm_lin": 1e-3, "adm_lin": 0.0})


def test_the_deck_holds_the_wrapper_and_the_bench_without_its_title():
    deck = model_check.model_deck("ac", "ac bench title\nVDD vdd 0 dc {vdd}\n.end\n", {"k2": 0.5, "k1": 1.5})
    lines = deck.splitlines()
    assert lines[0].startswith("ac bench on the Verilog-A model")
    assert ".model ccia_model ccia k1=1.5 k2=0.5" in lines
    assert f"N1 {model_check.PINS} ccia_model" in lines
    assert "ac bench title" not in deck and lines[-2:] == ["VDD vdd 0 dc {vdd}", ".end"]
    with pytest.raises(StudyError, match="no lines after its title"):
        model_check.model_deck("ac", "title only\n", {})


# --------------------------------------------------------------------- fit --

def test_the_model_defaults_are_the_fit_of_the_recorded_run():
    fitted   = model_check.fit(table("fit_tt.csv", "value"))
    defaults = model_check.model_defaults(MODEL)
    assert set(defaults) - set(fitted) == {"vsoft"}
    for name, value in fitted.items():
        assert defaults[name] == pytest.approx(value, rel=1e-4), name


def test_a_bandwidth_above_the_load_alone_fails_the_fit():
    figures = table("fit_tt.csv", "value")
    figures["ac"]["bw_mid_khz"] *= 1.1
    with pytest.raises(StudyError, match="less than the 1e-12 F load"):
        model_check.fit(figures)


# ------------------------------------------------------------- one run --

OP_DECK = """model operating point
VDD   vdd  0    dc {vdd}
VREF  ref  0    dc 1.65
VVC   vc   0    dc {vdd}
VC3   c3   0    dc 3.3
VIP   inp  ref  dc 5m
VIN   inn  ref  dc -5m
XDUT  vdd 0 inp inn outp outn ref vc 0 0 0 0 c3 ccia
.control
op
let out_mv  = (v(outp) - v(outn)) * 1e3
let vdd_ua  = -i(vdd) * 1e6
let ref_ua  = -i(vref) * 1e6
let mid_mv  = ((v(outp) + v(outn)) / 2 - v(ref)) * 1e3
print out_mv vdd_ua ref_ua mid_mv
.endc
.end
"""


def test_openvaf_compiles_the_model_and_one_operating_point_runs(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH, so the model cannot be compiled")
    osdi = tmp_path / "ccia.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr

    deck   = model_check.model_deck("op", OP_DECK, {})
    output = ngspice.run(deck, tmp_path / "op", "run.sp", None, "model op", StudyError, init=f"osdi {osdi}\n")
    found  = common.read_figures(output, ["out_mv", "vdd_ua", "ref_ua", "mid_mv"])

    # code 8 (CODE3 alone high), VC at VDD, 10 mV between the inputs
    values = model_check.model_defaults(MODEL)
    iss    = 9 * values["ilsb"]
    ra     = 1 / (values["beta_ra"] * (3.3 - 1.65 - values["vth_ra"]))
    gain   = ra * model_check.x_conductance(iss, values["vslope"], values["ispec"])
    assert found["out_mv"] == pytest.approx(10 * gain, rel=1e-4)
    assert 20 * math.log10(gain) == pytest.approx(19.95, abs=0.05)
    assert found["vdd_ua"] == pytest.approx((values["idd_base"] + values["idd_per_iss"] * iss) * 1e6, rel=1e-4)
    assert found["ref_ua"] == pytest.approx(values["iref_drawn"] * 1e6, rel=1e-4)
    assert found["mid_mv"] == pytest.approx(0.0, abs=1e-6)
