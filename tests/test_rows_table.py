# ---------------------------------------------------------------------------
# test_rows_table.py   the worst figure of each row, read from a run
# ---------------------------------------------------------------------------

import pytest

from potwell.analysis import rows_table

StudyError = rows_table.StudyError
HEADER = "row,where,value,unit,netlist\n"

GAIN = {"name": "gain_mid", "min": 17.0, "max": 23.0}
BW   = {"name": "bandwidth_mid", "min": 500.0}
IDD  = {"name": "supply_current", "max": 60.0}


def entries(*pairs):
    return [(where, value, "dB", "layout") for where, value in pairs]


@pytest.mark.parametrize("pairs", [(("tt", 501.0), ("ss_hot", 499.0)), (("ss_hot", 499.0), ("tt", 501.0))])
def test_a_min_row_takes_the_least_in_either_order(pairs):
    assert rows_table.worst(BW, entries(*pairs))[0] == "ss_hot"


@pytest.mark.parametrize("pairs", [(("tt", 59.0), ("ff_cold", 61.0)), (("ff_cold", 61.0), ("tt", 59.0))])
def test_a_max_row_takes_the_greatest_in_either_order(pairs):
    assert rows_table.worst(IDD, entries(*pairs))[0] == "ff_cold"


@pytest.mark.parametrize("pairs, expected", [
    ((("tt", 17.2), ("ff_hot", 22.9)), "ff_hot"),     # 0.1 dB under the max against 0.2 dB over the min
    ((("ff_hot", 22.7), ("tt", 17.2)), "tt"),
])
def test_a_row_with_both_limits_takes_the_least_margin(pairs, expected):
    assert rows_table.worst(GAIN, entries(*pairs))[0] == expected


def test_a_row_without_figures_or_limits_fails():
    with pytest.raises(StudyError, match="gain_mid has no figure"):
        rows_table.worst(GAIN, [])
    with pytest.raises(StudyError, match="neither min nor max"):
        rows_table.worst({"name": "odd"}, entries(("tt", 1.0)))


def test_values_are_read_by_row():
    found = rows_table.read_values(HEADER + "gain_mid,tt,20.1,dB,layout\ngain_mid,ss_hot,19.9,dB,layout\n")
    assert [entry[0] for entry in found["gain_mid"]] == ["tt", "ss_hot"]


@pytest.mark.parametrize("text, message", [
    ("", "must open with the columns"),
    ("row,where,value\n", "must open with the columns"),
    (HEADER + "gain_mid,tt,20.1,dB\n", "line 2 has 4 fields"),
    (HEADER + "gain_mid,tt,twenty,dB,layout\n", "'twenty' is no number"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(StudyError, match=message):
        rows_table.read_values(text)


def test_table_names_the_worst_and_the_range_and_lists_absent_rows():
    values = rows_table.read_values(HEADER + "bandwidth_mid,tt,1300,kHz,layout\n"
                                    "bandwidth_mid,ss_hot,983,kHz,layout\n")
    text, absent = rows_table.table([BW, IDD], values)
    assert "983 kHz (ss_hot, layout)" in text and "983 kHz (ss_hot) to 1300 kHz (tt)" in text
    assert "at least 500 kHz" in text and absent == ["supply_current"]


def test_missing_values_file_fails(tmp_path, capsys):
    assert rows_table.main(["--values", str(tmp_path / "none.csv"), "--out", str(tmp_path / "t.rst")]) == 1
    assert "run make signoff first" in capsys.readouterr().err


def test_numbers_keep_four_digits_and_group_thousands():
    assert rows_table.number(983.84, "kHz") == "983.8 kHz"
    assert rows_table.number(44418.97, "um2") == "44,419 um2"
    assert rows_table.number(0.9275) == "0.9275"


def test_judged_names_fixed_conditions_and_cell_figures():
    assert rows_table.judged_text({"at": {"temp": 27}}) == "seven corners, at temp = 27"
    assert rows_table.judged_text({"figure": "ccia.area_um2"}) == "the drawn cell"
    assert rows_table.judged_text({"samples": 40, "corners": ["tt", "ss_hot"]}) == "40 samples at each of 2 corners"
