"""Readers behind the datasheet's plots"""

import pytest

from blellip import measure, plot

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_by_row(tmp_path):
    path = write(tmp_path, HEADER + "mismatch_gain,slow_cold sample 1,4.99,,extracted\n"
                 "gain,tt,4.98,,extracted\nmismatch_gain,slow_cold sample 2,5.01,,extracted\n")
    found = plot.read_values(path, ["mismatch_gain"])
    assert found == {"mismatch_gain": [("slow_cold sample 1", 4.99), ("slow_cold sample 2", 5.01)]}


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        plot.read_values(tmp_path / "none.csv", ["gain"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "row,where\ngain,tt\n")
    with pytest.raises(measure.MeasureError, match="no column value"):
        plot.read_values(path, ["gain"])


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, HEADER + "gain,tt,4.9x,,extracted\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        plot.read_values(path, ["gain"])


def test_row_without_figures_fails(tmp_path):
    path = write(tmp_path, HEADER + "gain,tt,4.98,,extracted\n")
    with pytest.raises(measure.MeasureError, match="no figure of mismatch_atten"):
        plot.read_values(path, ["gain", "mismatch_atten"])


def test_unequal_samples_fail(tmp_path):
    path = write(tmp_path, HEADER + "mismatch_gain,slow_cold sample 1,4.99,,extracted\n"
                 "mismatch_atten,slow_cold sample 2,88,dB,extracted\n")
    with pytest.raises(measure.MeasureError, match="different samples"):
        plot.mismatch(path, tmp_path / "mismatch.png")


def test_response_table_is_read(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("# generated\nfrequency_khz,transistor_gain,model_gain,difference_pct\n2.5,4.95,4.96,-0.1\n15,3.52,3.52,-0.1\n")
    assert plot.read_response(path) == [(2500.0, 4.95), (15000.0, 3.52)]


def test_response_table_without_header_fails(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("2.5,4.95,4.96,-0.1\n")
    with pytest.raises(measure.MeasureError, match="header"):
        plot.read_response(path)


def test_response_table_with_garbled_row_fails(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("frequency_khz,transistor_gain\n2.5,4.9.5\n")
    with pytest.raises(measure.MeasureError, match="unparsed row"):
        plot.read_response(path)
