"""Readers and limits of the datasheet's plots"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from blellip import measure, plot, post

MODEL_LOGS = Path(__file__).parent / "cases" / "model"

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


LIMITS = {"gain": (4.9, 5.1), "overshoot": (None, 5), "step_delay": (None, 20), "atten_166k": (60, None),
          "atten_166k_margin": (80, None), "f3db": (14.25, 15.75), "peaking": (None, 0.1),
          "mismatch_gain": (4.85, 5.15), "mismatch_atten": (55, None), "mismatch_atten_margin": (80, None),
          "function": (4.9, 5.1)}


def step_record(path, size=0.04, gain=4.98, offset=0.0013):
    """A step at 100 us through a first-order lag of 8 us, on an output offset, as the step bench writes it."""
    time = np.arange(0, 200e-6, 20e-9)
    clock = np.where(((time - 374.5e-9) % post.PERIOD) < post.PERIOD / 2, 1.8, 0.0)
    source = np.where(time > 100e-6, size, 0.0)
    output = offset + gain * size * np.where(time > 100e-6, 1 - np.exp(-(time - 100e-6) / 8e-6), 0.0)
    path.mkdir(parents=True)
    lines = ["time vout v(clk) vcm vin"] + [f"{a:.10e} {b:.10e} {c:.10e} 0.9 {d:.10e}"
                                            for a, b, c, d in zip(time, output, clock, source)]
    (path / "step.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("size", [0.04, -0.04])
def test_step_change_from_the_level_before(tmp_path, size):
    print(f"step of {1e3 * size:g} mV on a 1.3 mV offset")
    step_record(tmp_path / "tt", size=size)
    data = measure.read_wrdata(tmp_path / "tt" / "step.txt", ["vout", "v(clk)", "vcm", "vin"])
    step_time, found, instants, change = plot.step_change(data)
    assert step_time == pytest.approx(100e-6, abs=30e-9)
    assert found == pytest.approx(size, rel=1e-3)
    assert change[-1] == pytest.approx(4.98 * size, rel=1e-4)
    assert change[instants < 99e-6] == pytest.approx(0, abs=1e-9)


def test_step_plot_draws_its_limits(tmp_path):
    print("step plot with the gain band, overshoot bounds and delay")
    for corner in plot.CORNERS:
        step_record(tmp_path / corner)
    assert plot.step(tmp_path, tmp_path / "step.png", LIMITS) == ["overshoot", "gain", "step_delay"]
    assert (tmp_path / "step.png").stat().st_size > 0


def test_plot_without_its_row_fails(tmp_path):
    print("step plot without the overshoot row")
    for corner in plot.CORNERS:
        step_record(tmp_path / corner)
    limits = {name: value for name, value in LIMITS.items() if name != "overshoot"}
    with pytest.raises(measure.MeasureError, match="no limits of row overshoot"):
        plot.step(tmp_path, tmp_path / "step.png", limits)
    with pytest.raises(measure.MeasureError, match="gain has no max"):
        plot.step(tmp_path, tmp_path / "step.png", {**LIMITS, "gain": (4.9, None)})


def test_mismatch_plot_draws_its_limits(tmp_path):
    print("mismatch plot with the gain band and both attenuation rows")
    path = write(tmp_path, HEADER + "mismatch_gain,slow_cold sample 1,4.99,,extracted\n"
                 "mismatch_atten,slow_cold sample 1,88,dB,extracted\n")
    drawn = plot.mismatch(path, tmp_path / "mismatch.png", LIMITS)
    assert drawn == ["mismatch_gain", "mismatch_atten", "mismatch_atten_margin"]


def test_response_plot_draws_its_limits(tmp_path):
    print("response plot with the -3 dB window, peaking bound and attenuation row")
    for corner in plot.CORNERS:
        (tmp_path / corner).mkdir()
        for log in MODEL_LOGS.glob("*.log"):
            shutil.copy(log, tmp_path / corner)
        shutil.copy(MODEL_LOGS / "charges_k3.log", tmp_path / corner / "charges.log")
    drawn = plot.response(tmp_path, {}, tmp_path / "response.png", LIMITS)
    assert drawn == ["atten_166k", "f3db", "peaking"]


def clocked(time):
    return np.where(((time - 374.5e-9) % post.PERIOD) < post.PERIOD / 2, 1.8, 0.0)


def test_ripple_plot_names_its_attenuation(tmp_path):
    # A 20 mV square at fclk/8 on 40 mV, and an output of 5 times the DC with 0.1 mV at fclk/8: about 62 dB
    print("ripple plot with the attenuation against its rows")
    time = np.arange(0, 172.5e-6, 10e-9)
    square = np.where(((time - 374.5e-9) % (8 * post.PERIOD)) < 4 * post.PERIOD, 0.01, -0.01)
    output = 0.2 + 1e-4 * np.sin(2 * np.pi * post.RIPPLE * time)
    lines = ["time vout v(clk) vin"] + [f"{a:.10e} {b:.10e} {c:.10e} {d:.10e}"
                                        for a, b, c, d in zip(time, output, clocked(time), 0.04 + 2 * square)]
    (tmp_path / "ripple.txt").write_text("\n".join(lines) + "\n")
    assert plot.ripple(tmp_path, tmp_path / "ripple.png", LIMITS) == ["atten_166k", "atten_166k_margin"]


def test_hall_plot_draws_the_function_band(tmp_path):
    print("Hall plot with the function row's band")
    time = np.arange(0, 200e-6, 10e-9)
    field = np.where(time < 100e-6, 0.08, -0.08)
    lines = ["time vout v(clk) vhall"] + [f"{a:.10e} {b:.10e} {c:.10e} {d:.10e}"
                                          for a, b, c, d in zip(time, 4.98 * field, clocked(time), field)]
    (tmp_path / "hall.txt").write_text("\n".join(lines) + "\n")
    assert plot.hall(tmp_path, tmp_path / "hall.png", LIMITS) == ["function"]
