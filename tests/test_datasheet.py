import pytest

from bronc import datasheet

CASES = datasheet.ROOT / "tests" / "cases"


def test_margin_of_each_kind_of_limit():
    assert datasheet.margin({"min": 20}, 21.5) == pytest.approx(1.5)
    assert datasheet.margin({"max": 1.5}, 0.4) == pytest.approx(1.1)
    assert datasheet.margin({"min": 1, "max": 3}, 2.8) == pytest.approx(0.2)
    assert datasheet.margin({"max": 0}, 2) == pytest.approx(-2)


def test_worst_is_the_least_margin_in_either_order():
    assert datasheet.worst({"max": 1.5}, [0.4, 0.9]) == 0.9
    assert datasheet.worst({"max": 1.5}, [0.9, 0.4]) == 0.9
    assert datasheet.worst({"min": 20}, [21.5, 20.5]) == 20.5
    assert datasheet.worst({"min": 20}, [20.5, 21.5]) == 20.5


def test_table_gives_the_worst_sample_and_the_least_margin():
    specs = [{"name": "gain", "min": 20, "unit": "dB"},
             {"name": "band_edge", "max": 1.5, "unit": "dB"},
             {"name": "power", "max": 8, "unit": "mW", "corners": ["tt"]},
             {"name": "nf", "max": 4.5, "unit": "dB"}]
    rows = {line[0]: line for line in datasheet.table(specs, datasheet.read_values(CASES / "datasheet_values.csv"))}
    assert rows["gain (dB)"][2:4] == ["21.5", "20.5"] and rows["gain (dB)"][-1] == "0.5"
    assert rows["band_edge (dB)"][2] == "0.9 (worst of 2)" and rows["band_edge (dB)"][-1] == "0.6"
    assert rows["power (mW)"][3] == ""
    assert rows["nf (dB)"][2] == "not run" and rows["nf (dB)"][-1] == "not run"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,value\ngain,21\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")
