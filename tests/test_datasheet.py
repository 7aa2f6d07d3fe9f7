"""Results table of the datasheet"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def records(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return datasheet.read_records(path)


def test_worst_against_a_max_is_the_greatest_in_either_order():
    row = {"max": 5}
    assert datasheet.worst_text(row, [1.5, 3.25]) == "3.2500"
    assert datasheet.worst_text(row, [3.25, 1.5]) == "3.2500"


def test_worst_against_a_min_is_the_least_in_either_order():
    row = {"min": 60}
    assert datasheet.worst_text(row, [74.0, 71.4]) == "71.400"
    assert datasheet.worst_text(row, [71.4, 74.0]) == "71.400"


def test_band_shows_both_ends():
    assert datasheet.worst_text({"min": 4.9, "max": 5.1}, [4.984, 4.974]) == "4.9740 to 4.9840"


def test_table_takes_corners_and_sources(tmp_path):
    rows = [{"name": "gain", "figure": "step.gain", "min": 4.9, "max": 5.1, "about": "DC gain"},
            {"name": "f3db", "figure": "model.f3db_khz", "min": 14.25, "max": 15.75, "unit": "kHz", "about": "f3db"}]
    found = records(tmp_path, "gain,tt,4.981,,layout\ngain,fast_hot,4.984,,layout\nf3db,slow_cold,14.9,kHz,layout\n")
    lines = datasheet.table(rows, found)
    assert lines[0] == ["DC gain", "4.9 to 5.1", "4.9810", "", "4.9840", "extracted core", "step"]
    assert lines[1][3] == "14.900" and lines[1][-2] == "model"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        records(tmp_path, "gain,tt,4.9.8,,layout\n")


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_records(tmp_path / "none.csv")
