# ---------------------------------------------------------------------------
# test_codes_check.py   the codes bench's second simulation and its readers
# ---------------------------------------------------------------------------

import pytest

from potwell.analysis import codes_check, common

StudyError = codes_check.StudyError


def gains(value=20.0, **changed):
    found = {name: value for name in codes_check.GAINS}
    found.update({f"gain_db_code{code[4:]}": gain for code, gain in changed.items()})
    return found


def test_agreement_just_past_the_limit_either_way():
    assert codes_check.agreement(gains(code15=20.19), gains())["passed"]
    assert not codes_check.agreement(gains(code15=20.21), gains())["passed"]
    assert not codes_check.agreement(gains(code0=19.79), gains())["passed"]
    assert codes_check.agreement(gains(), gains(code7=20.19))["passed"]
    assert not codes_check.agreement(gains(), gains(code7=20.21))["passed"]


def test_agreement_names_the_largest_gap_in_both_orders():
    assert codes_check.agreement(gains(code2=20.1, code9=19.85), gains())["worst"] == 9
    assert codes_check.agreement(gains(code2=19.85, code9=20.1), gains())["worst"] == 2
    # equal gaps go to the lower code
    assert codes_check.agreement(gains(code4=20.1, code3=19.9), gains())["worst"] == 3


def test_agreement_fails_on_a_missing_code():
    short = gains()
    del short["gain_db_code11"]
    with pytest.raises(StudyError, match="gain_db_code11"):
        codes_check.agreement(short, gains())
    with pytest.raises(StudyError, match="gain_db_code11"):
        codes_check.agreement(gains(), short)


def test_register_built_names_the_make_target(tmp_path):
    with pytest.raises(StudyError, match="no shared object build/rtl/gain_reg.so; make rtl builds it"):
        codes_check.register_built(tmp_path)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "gain_reg.so").write_bytes(b"")
    codes_check.register_built(tmp_path)


def test_a_garbled_or_missing_codes_log_fails(tmp_path):
    run = tmp_path / "spec" / "codes" / "tt"
    with pytest.raises(StudyError, match="no run.log"):
        common.run_figures(tmp_path, "codes", "tt", codes_check.GAINS)
    run.mkdir(parents=True)
    (run / "run.log").write_text("gain_db_code0 = 4.47\ngain_db_code1 = garbled\n")
    with pytest.raises(StudyError, match="gain_db_code1 is not a number"):
        common.run_figures(tmp_path, "codes", "tt", codes_check.GAINS)
    (run / "run.log").write_text("gain_db_code0 = 4.47\n")
    with pytest.raises(StudyError, match="gain_db_code1"):
        common.run_figures(tmp_path, "codes", "tt", codes_check.GAINS)


def test_report_states_the_verdict():
    codes  = dict(gains(code15=20.25), step_min_db=0.36, span_db=19.2)
    result = {"codes": codes, "ac": gains(), "check": codes_check.agreement(codes, gains())}
    text = codes_check.report(result)
    assert "+0.2500 dB at code 15 (limit ±0.2 dB): fails" in text
    assert "| 15 | 20.2500 | 20.0000 | +0.2500 |" in text
