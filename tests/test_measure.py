"""Measurement code against signals with known answers"""

import math

import numpy as np
import pytest

from blellip import measure, post

PERIOD = post.PERIOD


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with a single scale and vector names."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clock(time):
    """The bench clock: low for the first half period, rising edges at (k + 1/2) periods."""
    phase = np.mod(time, PERIOD) / PERIOD
    return np.where(phase >= 0.5, 1.8, 0.0)


def fine_time(stop, points_per_period=200):
    return np.linspace(0, stop, int(round(stop / PERIOD * points_per_period)) + 1)


# Reading

def test_read_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", ["vout"])


def test_read_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time vout\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_wrdata(path, ["vout"])


def test_read_missing_vector_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_wrdata(path, {"time": np.arange(4.0), "vout": np.zeros(4)})
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.read_wrdata(path, ["vout", "v(clk)"])


def test_read_not_a_number_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time vout\n0 1\n1 nan\n2 3\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, ["vout"])


# Edges and strobes

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0.01, 0.99, 10001)
    signal = np.sin(2 * math.pi * 3 * time)
    rising = measure.crossings(time, signal, 0.0, rising=True)
    falling = measure.crossings(time, signal, 0.0, rising=False)
    assert np.allclose(rising, [1 / 3, 2 / 3], atol=1e-4)
    assert np.allclose(falling, [1 / 6, 1 / 2, 5 / 6], atol=1e-4)


def test_strobes_are_the_rising_clock_edges():
    time = fine_time(10 * PERIOD, 1000)
    instants = measure.strobes(time, clock(time), 0.9)
    assert np.allclose(instants[:3], [0.5 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD], atol=2 * PERIOD / 1000)


def test_strobes_need_a_clock():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.strobes(time, np.zeros_like(time), 0.9)


# Step response

def first_order(time, step_time, gain, size, tau):
    rise = np.where(time > step_time, 1 - np.exp(-(time - step_time) / tau), 0.0)
    return gain * size * rise


def test_step_gain_and_delay_of_first_order():
    time = fine_time(200e-6, 40)
    signal = 0.01 + first_order(time, 100e-6, 5.0, 0.04, 10e-6)
    instants = np.arange(0.5, 266) * PERIOD
    figures = measure.step_response(instants, np.interp(instants, time, signal), time, signal, 100e-6, 0.04)
    assert figures["gain"] == pytest.approx(5.0, rel=1e-3)
    assert figures["delay_us"] == pytest.approx(10 * math.log(2), rel=2e-2)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_step_keeps_the_sign_of_an_inverting_response():
    time = fine_time(200e-6, 40)
    signal = first_order(time, 100e-6, -5.0, 0.04, 10e-6)
    instants = np.arange(0.5, 266) * PERIOD
    figures = measure.step_response(instants, np.interp(instants, time, signal), time, signal, 100e-6, 0.04)
    assert figures["gain"] == pytest.approx(-5.0, rel=1e-3)


def test_step_overshoot_of_a_known_peak():
    time = fine_time(200e-6, 40)
    after = np.clip((time - 100e-6) / 10e-6, 0, None)
    shape = np.where(after < 2, 0.52 * after, np.maximum(1.04 - 0.02 * (after - 2), 1.0))
    signal = 0.2 * shape
    instants = np.arange(0.5, 266) * PERIOD
    figures = measure.step_response(instants, np.interp(instants, time, signal), time, signal, 100e-6, 0.04)
    assert figures["overshoot_pct"] == pytest.approx(4.0, abs=0.1)
    assert figures["delay_us"] == pytest.approx(10 * 0.5 / 0.52, rel=1e-2)


@pytest.mark.parametrize("size", [0.04, -0.02])
def test_step_bench_reads_its_step_from_the_source(tmp_path, size):
    time = fine_time(200e-6, 40)
    source = np.where(time > 100e-6, size, 0.0)
    vout = 0.002 + first_order(time, 100e-6, 4.95, size, 8e-6)
    write_wrdata(tmp_path / "step.txt", {"time": time, "vout": vout, "v(clk)": clock(time), "vcm": 0.9 + 0 * time,
                                          "vin": source})
    figures = post.step(tmp_path)
    assert figures["gain"] == pytest.approx(4.95, rel=1e-3)
    assert figures["delay_us"] == pytest.approx(8 * math.log(2), rel=3e-2)
    assert figures["out_cm_mv"] == pytest.approx(900, rel=1e-6)


def test_step_bench_without_a_step_fails(tmp_path):
    time = fine_time(200e-6, 40)
    write_wrdata(tmp_path / "step.txt", {"time": time, "vout": 0 * time, "v(clk)": clock(time), "vcm": 0.9 + 0 * time,
                                          "vin": 0.04 + 0 * time})
    with pytest.raises(measure.MeasureError):
        post.step(tmp_path)


def test_step_without_samples_after_fails():
    time = fine_time(101e-6, 40)
    signal = first_order(time, 100e-6, 5.0, 0.04, 10e-6)
    instants = np.arange(0.5, 134) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.step_response(instants, np.interp(instants, time, signal), time, signal, 100e-6, 0.04)


# Tones and averages

def test_tone_amplitude_and_mean_on_an_uneven_grid():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 100e-6], generator.uniform(0, 100e-6, 20000)]))
    frequency = post.RIPPLE
    signal = 0.2 + 0.01 * np.cos(2 * math.pi * frequency * time + 0.3) + 0.003 * np.cos(2 * math.pi * 2 * frequency * time)
    mean, phasor = measure.tone(time, signal, frequency, 10e-6, 12)
    assert mean == pytest.approx(0.2, rel=1e-4)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)


def test_tone_window_outside_record_fails():
    time = np.linspace(0, 50e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.zeros_like(time), post.RIPPLE, 10e-6, 12)


def test_sampled_tone_bin():
    index = np.arange(96)
    values = 1.0 + 0.5 * np.cos(2 * math.pi * 12 * index / 96 + 1.0)
    mean, phasor = measure.sampled_tone(values, 12)
    assert mean == pytest.approx(1.0)
    assert abs(phasor) == pytest.approx(0.5)


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


# Bench figures

def write_ripple(folder, dc, shape, ripple_gain, offset=0.0, stop=175e-6):
    """One ripple run: a filter of DC gain 5 with an output offset, and a given gain at fclk/8."""
    time = fine_time(stop, 400)
    phase = 2 * math.pi * post.RIPPLE * time
    ripple_in = 0.02 * (np.sin(phase) if shape == "sine" else np.sign(np.sin(phase)))
    vout = 5 * dc + offset + ripple_gain * ripple_in
    write_wrdata(folder / "ripple.txt", {"time": time, "vout": vout, "v(clk)": clock(time), "vin": dc + ripple_in})


@pytest.mark.parametrize("dc, shape, atten", [(0.04, "sine", 60.0), (-0.04, "square", 72.0), (0.04, "square", 86.0)])
def test_ripple_attenuation(tmp_path, dc, shape, atten):
    write_ripple(tmp_path, dc, shape, 5 * 10 ** (-atten / 20))
    figures = post.ripple(tmp_path)
    assert figures["dc_gain"] == pytest.approx(5.0, rel=1e-4)
    assert figures["atten_db"] == pytest.approx(atten, abs=0.05)
    assert figures["dc_gain_strobe"] == pytest.approx(5.0, rel=1e-4)


def test_ripple_gain_carries_its_offset(tmp_path):
    write_ripple(tmp_path, -0.04, "square", 5e-3, offset=1e-3)
    figures = post.ripple(tmp_path)
    assert figures["dc_gain"] == pytest.approx((5 * -0.04 + 1e-3) / -0.04, rel=1e-4)
    assert figures["atten_db"] == pytest.approx(20 * math.log10(4.975 / 5e-3), abs=0.01)


def test_ripple_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        post.ripple(tmp_path)


def test_ripple_short_record_fails(tmp_path):
    write_ripple(tmp_path, 0.04, "sine", 5e-3, stop=150e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        post.ripple(tmp_path)


def test_ripple_without_a_tone_at_the_input_fails(tmp_path):
    time = fine_time(175e-6, 100)
    write_wrdata(tmp_path / "ripple.txt", {"time": time, "vout": 0.2 + 0 * time, "v(clk)": clock(time), "vin": 0.04 + 0 * time})
    with pytest.raises(measure.MeasureError, match="no DC or no ripple"):
        post.ripple(tmp_path)


def test_supply_current_sign_and_size(tmp_path):
    time = fine_time(30e-6, 50)
    write_wrdata(tmp_path / "supply.txt", {"time": time, "i(vsupply)": -150e-6 - 20e-6 * np.sin(2 * math.pi * time / PERIOD)})
    assert post.supply(tmp_path)["idd_ua"] == pytest.approx(150.0, rel=1e-3)


def make_testmode_record(path, test_gain, normal_gain, offset=3e-3, strobe_lag=2e-9, phi2_delay=6e-9, gated=False):
    """Paths that settle in a few periods: TEST at 10.4995 us, POR_N 13 periods later, toggles 128 and 256 periods
    after POR_N. With gated, the injection acts only once POR_N is high."""
    vref = 0.9
    level = vref / 30
    step = 0.03
    start = 14 * PERIOD + 1e-9
    release = start + 13.3 * PERIOD
    time = edge_time(start + 271 * PERIOD)
    test_rise = time > start
    first = start + 141 * PERIOD
    second = start + 269 * PERIOD
    inj = np.where((time > first) & (time < second), 1.8, 0.0)
    test_input = np.where(time > (release if gated else start), np.where(inj > 0.9, level, -level), 0.0)
    vin = np.where(test_rise, step, 0.0)
    vout = offset + test_gain * lag(time, test_input) + normal_gain * lag(time, vin)
    strobe = np.where(((time > first - PERIOD / 2 - PERIOD) & (time < first - PERIOD / 2 + strobe_lag))
                      | ((time > second - PERIOD / 2 - PERIOD) & (time < second - PERIOD / 2 + strobe_lag)), 1.8, 0.0)
    write_wrdata(path / "testmode.txt", {"time": time, "vout": vout, "v(clk)": clock(time), "v(test)": 1.8 * test_rise,
                                          "v(inj)": inj, "v(vref)": vref + 0 * time, "vin": vin, "v(strobe)": strobe,
                                          "v(xdut.phi2)": clock(time - phi2_delay),
                                          "v(pordrive)": np.where(time > release, 1.8, 0.0)})


def edge_time(stop, coarse=50, fine=3000, window=20e-9):
    """A time grid of coarse steps, with fine steps within a window of every clock edge."""
    edges = np.arange(0, stop, PERIOD / 2)
    offsets = np.arange(-window, window, PERIOD / fine)
    points = np.concatenate([np.arange(0, stop, PERIOD / coarse), (edges[:, None] + offsets).ravel()])
    return np.unique(np.round(points[(points >= 0) & (points < stop)], 15))


def lag(time, signal, tau=3 * PERIOD):
    """A first-order lag, so that a step response is still moving some periods after its step."""
    out = np.zeros_like(signal)
    for k in np.nonzero(np.diff(signal))[0] + 1:
        after = time >= time[k]
        out[after] += (signal[k] - signal[k - 1]) * (1 - np.exp(-(time[after] - time[k]) / tau))
    return out


@pytest.mark.parametrize("test_gain, normal_gain", [(4.9, 5.0), (5.0, 4.9)])
def test_testmode_separates_the_two_paths(tmp_path, test_gain, normal_gain):
    make_testmode_record(tmp_path, test_gain, normal_gain)
    figures = post.testmode(tmp_path)
    assert figures["test_gain"] == pytest.approx(test_gain, rel=1e-3)
    assert figures["normal_gain"] == pytest.approx(normal_gain, rel=1e-3)
    assert figures["gain_match_pct"] == pytest.approx(100 * abs(test_gain - normal_gain) / normal_gain, rel=1e-2)
    assert figures["step_match_pct"] == pytest.approx(0.0, abs=0.2)
    # The record drops STROBE 1 ns plus strobe_lag after the rising clock edge
    assert figures["strobe_lag_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["strobe_lead_ns"] == pytest.approx(3.0, abs=0.3)
    assert figures["inj_lag_ns"] == pytest.approx(1.0, abs=4)
    assert figures["por_injection_pct"] == pytest.approx(100.0, abs=1)


def test_testmode_injection_held_off_by_por_shows(tmp_path):
    make_testmode_record(tmp_path, 5.0, 4.9, gated=True)
    assert post.testmode(tmp_path)["por_injection_pct"] == pytest.approx(0.0, abs=1)


def test_testmode_por_before_test_fails(tmp_path):
    make_testmode_record(tmp_path, 5.0, 5.0)
    path = tmp_path / "testmode.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(pordrive)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1.8"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="POR_N"):
        post.testmode(tmp_path)


def test_testmode_strobe_after_phi2_shows_a_negative_lead(tmp_path):
    make_testmode_record(tmp_path, 5.0, 5.0, strobe_lag=10e-9)
    assert post.testmode(tmp_path)["strobe_lead_ns"] == pytest.approx(-5.0, abs=0.3)


def test_testmode_strobe_on_the_wrong_edge_shows(tmp_path):
    make_testmode_record(tmp_path, 5.0, 5.0, strobe_lag=PERIOD / 2 + 10e-9)
    assert post.testmode(tmp_path)["strobe_lag_ns"] == pytest.approx(385.0, abs=3)


def test_testmode_without_toggles_fails(tmp_path):
    time = fine_time(50e-6, 40)
    write_wrdata(tmp_path / "testmode.txt", {"time": time, "vout": 0 * time, "v(clk)": clock(time), "v(test)": 1.8 + 0 * time,
                                              "v(inj)": 0 * time, "v(vref)": 0.9 + 0 * time, "vin": 0 * time,
                                              "v(strobe)": 0 * time, "v(xdut.phi2)": clock(time), "v(pordrive)": 0 * time})
    with pytest.raises(measure.MeasureError):
        post.testmode(tmp_path)


def write_hall(path, residue_db):
    """A reversal from -80 to +80 mV under 20 mV of square ripple, passed by a gain of 4.95 less residue_db."""
    time = fine_time(200e-6, 40)
    field = np.where(time < 100e-6, -0.08, 0.08)
    ripple = 0.02 * np.sign(np.sin(2 * math.pi * post.RIPPLE * time + 0.3))
    vout = 4.95 * field + 4.95 * 10 ** (-residue_db / 20) * ripple
    write_wrdata(path / "hall.txt", {"time": time, "vout": vout, "v(clk)": clock(time), "vhall": field,
                                     "vin": field + ripple})


def test_hall_gain_of_a_known_reversal(tmp_path):
    write_hall(tmp_path, 80.0)
    assert post.hall(tmp_path)["gain"] == pytest.approx(4.95, rel=1e-3)


def test_hall_residue_of_a_known_ripple(tmp_path):
    print("residue of a ripple passed 80 dB down, and 74 dB down")
    write_hall(tmp_path, 80.0)
    assert post.hall(tmp_path)["ripple_residue_db"] == pytest.approx(80.0, abs=0.1)
    write_hall(tmp_path, 74.0)
    assert post.hall(tmp_path)["ripple_residue_db"] == pytest.approx(74.0, abs=0.1)


def test_hall_without_its_input_fails(tmp_path):
    time = fine_time(200e-6, 40)
    field = np.where(time < 100e-6, -0.08, 0.08)
    write_wrdata(tmp_path / "hall.txt", {"time": time, "vout": 4.95 * field, "v(clk)": clock(time), "vhall": field})
    with pytest.raises(measure.MeasureError, match="vin"):
        post.hall(tmp_path)


def test_post_reports_a_missing_record(tmp_path, capsys):
    assert post.main(["step", "--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out
