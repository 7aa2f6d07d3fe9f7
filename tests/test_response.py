"""Passband response: deck setting, tone gain and table"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from blellip import decks, measure, model, response

CASES = Path(__file__).parent / "cases" / "model"


def record(path, frequency, gain, phase=0.7, clock_ripple=0.0):
    """A response record: the source's tone and an output of the given gain, with clock-rate steps if asked."""
    time = np.arange(0, response.SETTLE + response.periods(frequency) / frequency + 1e-6, 20e-9)
    clock = np.where((time % model.PERIOD) >= 0.5 * model.PERIOD, 1.8, 0.0)
    source = 0.01 * np.sin(2 * math.pi * frequency * time)
    output = gain * 0.01 * np.sin(2 * math.pi * frequency * time - phase) + clock_ripple * (clock > 0.9)
    rows = np.column_stack([time, output, clock, source])
    lines = [" time vout v(clk) vin"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_periods_cover_the_window():
    print("whole periods over 100 us")
    assert [response.periods(f) for f in response.FREQUENCIES_HZ] == [1, 1, 1, 2, 2]


def test_deck_is_set_to_the_tone():
    # 15 kHz needs two periods after 100 us of settling, and the run goes one clock period further: 234.08 us
    print("response deck at 15 kHz")
    text = response.tone_deck(decks.deck_text(response.DECK, "h", "c"), 15e3)
    assert ".param freq=15000\n" in text
    assert "let stop = 0.000234083333\n" in text
    assert "xdut inp inn outp outn" in text


def test_deck_without_frequency_line_fails():
    print("response deck without its frequency line")
    with pytest.raises(decks.BenchError, match="freq"):
        response.tone_deck("* title\nlet stop = 1u\n", 5e3)


@pytest.mark.parametrize("frequency, gain", [(5e3, 4.8), (20e3, 1.9)])
def test_tone_gain(tmp_path, frequency, gain):
    # A 5 mV square at the clock rate, a tenth of the tone, leaks into it only through the part of a clock period
    # that the window cuts, about 5 mV / (pi x 267) at 5 kHz
    print(f"tone gain {gain} at {frequency:g} Hz")
    record(tmp_path / "response.txt", frequency, gain, clock_ripple=0.005)
    assert response.measured_gain(tmp_path / "response.txt", frequency) == pytest.approx(gain, rel=1e-3)


def test_silent_source_fails(tmp_path):
    print("record without a source tone")
    path = tmp_path / "response.txt"
    record(path, 5e3, 4.8)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]) + "\n")
    with pytest.raises(measure.MeasureError, match="no tone"):
        response.measured_gain(path, 5e3)


def test_parameters_from_the_model_logs(tmp_path):
    print("tt parameters from the block logs")
    for log in CASES.glob("*.log"):
        shutil.copy(log, tmp_path)
    assert response.corner_parameters(tmp_path).unit_ff == pytest.approx((6564.3176 + 6564.6367) / (2 * model.UNITS["ca"]), abs=1e-3)
    (tmp_path / "hold.log").unlink()
    with pytest.raises(decks.BenchError, match="hold.log is missing"):
        response.corner_parameters(tmp_path)


def test_table_rows():
    print("table against the ideal model")
    ideal = model.ideal_transfer()
    rows = response.table([5e3], [abs(ideal.continuous(5e3)) * 1.001], ideal)
    assert rows[0] == "frequency_khz,transistor_gain,model_gain,difference_pct"
    assert rows[1].split(",")[0] == "5" and rows[1].endswith("+0.100")
