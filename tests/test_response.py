"""Passband response: deck setting, tone gain and table"""

import math
import os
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
    shutil.copy(CASES / "charges_k3.log", tmp_path / "charges.log")
    assert response.corner_parameters(tmp_path).unit_ff == pytest.approx((6564.3212 + 6564.6335) / (2 * model.UNITS["ca"]), abs=1e-3)
    (tmp_path / "hold.log").unlink()
    with pytest.raises(decks.BenchError, match="hold.log is missing"):
        response.corner_parameters(tmp_path)


def test_table_rows():
    print("table against the ideal model")
    ideal = model.ideal_transfer()
    rows = response.table([5e3], [abs(ideal.continuous(5e3)) * 1.001], ideal)
    assert rows[0] == "frequency_khz,transistor_gain,model_gain,difference_pct"
    assert rows[1].split(",")[0] == "5" and rows[1].endswith("+0.100")


# Runs at a corner

def model_run(base, corner):
    """A model bench run folder of a corner, as sign-off leaves it, with its start-up file beside it."""
    folder = base / "spec" / "model" / corner
    folder.mkdir(parents=True)
    for log in CASES.glob("*.log"):
        shutil.copy(log, folder)
    shutil.copy(CASES / "charges_k3.log", folder / "charges.log")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in
                                                ("core", "ota_amp", "cmfb", "nogen", "aa_filter", "bias", "inject")))
    (base / "spice").mkdir()
    (base / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return folder


def test_start_up_file_beside_the_run(tmp_path):
    print("start-up file of the sign-off run")
    folder = model_run(tmp_path / "run", "slow_cold")
    assert response.start_up_folder(folder) == (tmp_path / "run" / "spice").resolve()
    (tmp_path / "run" / "spice" / ".spiceinit").unlink()
    with pytest.raises(decks.BenchError, match=r"\.spiceinit is missing"):
        response.start_up_folder(folder)
    with pytest.raises(decks.BenchError, match=r"\.spiceinit is missing"):
        response.start_up_folder(folder, tmp_path / "elsewhere")


def test_command_runs_a_tone_with_the_start_up_file(tmp_path, monkeypatch, capsys):
    # The stand-in for ngspice fails unless it finds the start-up file, and answers with a gain of 4.8 at 5 kHz
    print("one tone at slow_cold through the start-up file")
    folder = model_run(tmp_path / "run", "slow_cold")
    record(tmp_path / "record.txt", 5e3, 4.8)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f'#!/bin/sh\n[ -f "$SPICE_USERINIT_DIR/.spiceinit" ] || exit 3\ncp {tmp_path}/record.txt response.txt\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    out = tmp_path / "response_slow_cold.csv"
    assert response.main(["--folder", str(folder), "--out", str(out), "--frequencies", "5", "--jobs", "1"]) == 0
    lines = out.read_text().splitlines()
    assert "at slow_cold, against the z-domain model" in lines[0]
    assert lines[2].startswith("5,4.80000,")


def test_command_fails_without_the_start_up_file(tmp_path, monkeypatch, capsys):
    print("tone run without the start-up file")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    folder = model_run(tmp_path / "run", "slow_cold")
    (tmp_path / "run" / "spice" / ".spiceinit").unlink()
    assert response.main(["--folder", str(folder), "--out", str(tmp_path / "out.csv"), "--frequencies", "5"]) == 1
    assert ".spiceinit is missing" in capsys.readouterr().out
