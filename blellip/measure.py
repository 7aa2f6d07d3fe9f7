"""Waveform measurements of the filter benches"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not match its header of {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    columns = dict(zip([name.lower() for name in header], data.T))
    found = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no vector {name}; it has {', '.join(header)}")
        found[name] = columns[name.lower()]
    if np.any(np.diff(found["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return found


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, instants):
    """The signal at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sample instant lies outside the record")
    return np.interp(instants, time, signal)


def strobes(time, clock, level):
    """Strobe instants: the rising edges of CLK, which end phi1."""
    found = crossings(time, clock, level, rising=True)
    if found.size < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    return found


def step_response(instants, values, time, signal, step_time, step_size, settle_window=8):
    """Gain, overshoot and 50% delay of a step response.

    instants and values are the strobe samples; time and signal the continuous output. The gain takes the mean of
    the last settle_window samples against the mean of the settle_window samples before the step.
    """
    if step_size == 0:
        raise MeasureError("the step size is zero")
    before = values[instants < step_time]
    after_mask = instants > step_time
    after = values[after_mask]
    if before.size < settle_window or after.size < 2 * settle_window:
        raise MeasureError("too few samples around the step")
    start = before[-settle_window:].mean()
    final = after[-settle_window:].mean()
    change = final - start
    gain = change / step_size
    if abs(gain) < 1e-6:
        raise MeasureError("the output does not move with the step")
    overshoot = max(0.0, (np.max((after - start) / change) - 1) * 100)
    window = time > step_time
    halfway = crossings(time[window], (signal[window] - start) / change, 0.5, rising=True)
    if halfway.size == 0:
        raise MeasureError("the output never reaches half its step")
    return {"gain": gain, "overshoot_pct": overshoot, "delay_us": (halfway[0] - step_time) * 1e6}


def tone(time, signal, frequency, start, periods):
    """Complex amplitude of one frequency over a whole number of its periods, by trapezoidal integration.

    Returns (mean, amplitude): the average and the peak amplitude of the component at the frequency.
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("tone needs a positive frequency and at least one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    span = stop - start
    mean = np.trapezoid(values, points) / span
    phasor = 2 * np.trapezoid(values * np.exp(-2j * math.pi * frequency * points), points) / span
    return mean, phasor


def sampled_tone(values, cycles):
    """Mean and complex peak amplitude of the bin that holds the given number of cycles over the samples."""
    values = np.asarray(values, dtype=float)
    count = values.size
    if count < 2 or not 0 < cycles < count / 2:
        raise MeasureError("the bin must lie between DC and half the sample count")
    index = np.arange(count)
    return values.mean(), 2 * np.sum(values * np.exp(-2j * math.pi * cycles * index / count)) / count


def average(time, signal, start, stop):
    """Time average over a window, by trapezoidal integration."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, signal), points) / (stop - start)
