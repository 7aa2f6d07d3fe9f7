"""Start-up measure against records with known answers"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from blellip import measure, post

CASES = Path(__file__).parent / "cases" / "startup"
PERIOD = post.PERIOD
RAMP_END = post.STARTUP_RAMP[1]
STOP = 65e-6


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with a single scale and vector names."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step(time, at, before, after):
    return np.where(time < at, before, after)


def write_case(folder, case, bias_at=16e-6, cm_at=18e-6, vout_at=20e-6, outcm_mv=0.0, firstcm_mv=0.0, vout_mv=0.3,
               iref_ua=280.0):
    """One whole-filter record: each quantity sits off its final value until its own settling instant."""
    time = np.linspace(0, STOP, int(round(STOP / PERIOD * 40)) + 1)
    phase = np.mod(time, PERIOD) / PERIOD
    columns = {
        "time": time,
        "clk": np.where(phase >= 0.5, 1.8, 0.0),
        "ib1": step(time, bias_at, 0.30, 0.65),
        "ib2": step(time, bias_at, 0.20, 0.65),
        "outcm": step(time, cm_at, 0.60, post.VREF + 1e-3 * outcm_mv),
        "firstcm": step(time, cm_at, 1.10, post.VREF + 1e-3 * firstcm_mv),
        "vout": step(time, vout_at, 0.05, 1e-3 * vout_mv),
    }
    if case == "vref_first":
        columns["iref"] = step(time, post.STARTUP_RAMP[0], 1e-6 * iref_ua, 2e-6)
    write_wrdata(folder / f"startup_{case}.txt", columns)


def write_record(folder, first=None, together=None, log="run.log"):
    write_case(folder, "vref_first", **(first or {}))
    write_case(folder, "together", **(together or {}))
    shutil.copy(CASES / log, folder / "run.log")


def test_times_from_the_ramp_end_in_case_order(tmp_path):
    print("startup: the slower quantity of each case sets its time")
    write_record(tmp_path, first={"vout_at": 30e-6}, together={"bias_at": 24e-6, "cm_at": 17e-6, "vout_at": 17e-6})
    times = post.startup(tmp_path)["time_us"]
    assert times[:2] == [0.0, pytest.approx(0.25317, rel=1e-4)]
    assert times[2] == pytest.approx((30e-6 - RAMP_END) * 1e6, abs=PERIOD * 1e6)
    assert times[3] == pytest.approx((24e-6 - RAMP_END) * 1e6, abs=PERIOD * 1e6)


def test_times_follow_their_cases_in_the_other_order(tmp_path):
    print("startup: the slower case second")
    write_record(tmp_path, first={"cm_at": 19e-6}, together={"cm_at": 40e-6, "vout_at": 40e-6})
    times = post.startup(tmp_path)["time_us"]
    assert times[2] == pytest.approx((20e-6 - RAMP_END) * 1e6, abs=PERIOD * 1e6)
    assert times[3] == pytest.approx((40e-6 - RAMP_END) * 1e6, abs=PERIOD * 1e6)


def test_a_standing_offset_is_not_settling(tmp_path):
    print("startup: 9 mV of standing offset settles at 18 us and reads as an offset")
    write_record(tmp_path, first={"outcm_mv": 9.0, "firstcm_mv": -3.0, "vout_at": 16e-6},
                 together={"outcm_mv": -2.0, "firstcm_mv": 4.5, "vout_at": 16e-6})
    figures = post.startup(tmp_path)
    assert figures["time_us"][2] == pytest.approx((18e-6 - RAMP_END) * 1e6, abs=PERIOD * 1e6)
    assert figures["cm_offset_mv"] == pytest.approx([9.0, -3.0, -2.0, 4.5], abs=0.01)


def test_a_differential_output_still_moving_fails(tmp_path):
    print("startup: the held output steps 5 mV in the last strobes")
    write_record(tmp_path, first={"vout_at": STOP - 4 * PERIOD})
    assert post.startup(tmp_path)["time_us"][2] == post.UNSETTLED_US


def test_a_filter_that_never_starts_fails(tmp_path):
    print("startup: common modes stuck 300 mV off VREF")
    write_record(tmp_path, together={"cm_at": 2 * STOP})
    figures = post.startup(tmp_path)
    assert figures["time_us"][3] == post.UNSETTLED_US
    assert figures["cm_offset_mv"][2] == pytest.approx(-300.0, abs=0.01)


def test_current_from_vref_before_the_supply_rises(tmp_path):
    print("startup: 280 uA from VREF with VDD at 0 V")
    write_record(tmp_path, first={"iref_ua": 280.0})
    assert post.startup(tmp_path)["vref_first_ua"] == pytest.approx(280.0, rel=1e-3)


def test_a_missing_case_fails(tmp_path):
    print("startup: no record of the second case")
    write_record(tmp_path)
    (tmp_path / "startup_together.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        post.startup(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    print("startup: a record line that is not a number")
    write_record(tmp_path)
    path = tmp_path / "startup_vref_first.txt"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="unparsed"):
        post.startup(tmp_path)


@pytest.mark.parametrize("log", ["run_garbled.log", "run_cut_short.log"])
def test_a_garbled_or_short_deck_log_fails(tmp_path, log):
    print(f"startup: bias-alone figures from {log}")
    write_record(tmp_path, log=log)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)
