"""Plots of bench records for the datasheet"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, post  # noqa: E402


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plot: wrote {out}")


def hall(folder, out):
    data = measure.read_wrdata(Path(folder) / "hall.txt", ["vout", "v(clk)", "vhall"])
    instants, values = post.strobe_samples(data)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(data["time"] * 1e6, data["vout"] * 1e3, linewidth=0.6, label="output, continuous")
    axis.plot(instants * 1e6, values * 1e3, ".", markersize=2, label="output at strobes")
    axis.plot(data["time"] * 1e6, 5 * data["vhall"] * 1e3, "--", linewidth=0.8, label="5 x Hall voltage")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("Field reversal from the spinning Hall-plate bench")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out)


def periods(folder, out):
    """The settled step response over the last two clock periods, with the phases marked."""
    data = measure.read_wrdata(Path(folder) / "step.txt", ["vout", "v(clk)", "vcm", "vin"])
    time = data["time"]
    window = time > time[-1] - 2 * post.PERIOD
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[window] * 1e6, data["vout"][window] * 1e3, linewidth=0.8)
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.set_title("Settled output over two clock periods")
    upper.grid(True, linewidth=0.3)
    lower.plot(time[window] * 1e6, data["v(clk)"][window], linewidth=0.8, color="gray")
    lower.set_ylabel("CLK (V)")
    lower.set_xlabel("time (us); phi1 while CLK is low")
    lower.grid(True, linewidth=0.3)
    save(figure, out)


CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_LABELS = {"tt": "tt, 1.8 V, 27 C", "slow_cold": "ss, 1.62 V, -40 C", "fast_hot": "ff, 1.98 V, 125 C"}


def read_values(path, rows):
    """Figures of a sign-off run's values.csv, as {row: [(where, value)]} for the rows asked for."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise measure.MeasureError(f"{path} has no column {', '.join(sorted(missing))}")
        found = {row: [] for row in rows}
        for record in reader:
            if record["row"] not in found:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}: unparsed value {record['value']!r} of {record['row']}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: {record['row']} at {record['where']} is {value}")
            found[record["row"]].append((record["where"], value))
    for row, values in found.items():
        if not values:
            raise measure.MeasureError(f"{path} holds no figure of {row}")
    return found


def step(folder, out):
    """The step response's strobe samples at the three corners."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        data = measure.read_wrdata(Path(folder) / corner / "step.txt", ["vout", "v(clk)", "vcm", "vin"])
        instants, values = post.strobe_samples(data)
        step_time = 100e-6
        shown = instants > step_time - 20e-6
        axis.plot((instants[shown] - step_time) * 1e6, values[shown] * 1e3, ".-", markersize=2, linewidth=0.6,
                  label=CORNER_LABELS[corner])
    axis.set_xlabel("time after the input step (us)")
    axis.set_ylabel("OUTP - OUTN at strobes (mV)")
    axis.set_title("Response to a 40 mV differential input step")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out)


def ripple(folder, out):
    """Input, output about its mean and CLK over sixteen clock periods with a square ripple at fclk/8."""
    data = measure.read_wrdata(Path(folder) / "ripple.txt", ["vout", "v(clk)", "vin"])
    time = data["time"]
    window = time > time[-1] - 16 * post.PERIOD
    shown = (time[window] - time[window][0]) * 1e6
    output = data["vout"][window]
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 2, 1]})
    upper.plot(shown, data["vin"][window] * 1e3, linewidth=0.8, color="tab:orange")
    upper.set_ylabel("input (mV)")
    upper.set_title("Square ripple of 20 mV at fclk/8 on a DC input, settled")
    middle.plot(shown, (output - output.mean()) * 1e3, linewidth=0.8)
    middle.set_ylabel("output - mean (mV)")
    lower.plot(shown, data["v(clk)"][window], linewidth=0.6, color="gray")
    lower.set_ylabel("CLK (V)")
    lower.set_xlabel("time (us)")
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, out)


def mismatch(values_csv, out):
    """Gain and fclk/8 attenuation of every mismatch seed."""
    found = read_values(values_csv, ["mismatch_gain", "mismatch_atten"])
    gains = dict(found["mismatch_gain"])
    attenuations = dict(found["mismatch_atten"])
    if set(gains) != set(attenuations):
        raise measure.MeasureError(f"{values_csv}: the gain and attenuation rows name different samples")
    samples = sorted(gains)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot([gains[name] for name in samples], [attenuations[name] for name in samples], "o", markersize=4)
    axis.set_xlabel("DC gain")
    axis.set_ylabel("attenuation at 166.7 kHz (dB)")
    axis.set_title(f"{len(samples)} mismatch seeds at ss, 1.62 V, -40 C", fontsize=10)
    axis.grid(True, linewidth=0.3)
    save(figure, out)


def read_response(path):
    """Frequency in Hz and transistor gain of each row of make response's table."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0].split(",")[:2] != ["frequency_khz", "transistor_gain"]:
        raise measure.MeasureError(f"{path} has no frequency_khz,transistor_gain header")
    points = []
    for row in rows[1:]:
        fields = row.split(",")
        try:
            points.append((1e3 * float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path}: unparsed row '{row}'") from None
    if not points:
        raise measure.MeasureError(f"{path} holds no measured frequency")
    return points


def response(folder, tables, out):
    """The model's continuous output at each corner's parameters, with the transistor gains of make response from a
    mapping of corner to its table."""
    from . import decks, model
    from .response import corner_parameters

    frequencies = np.logspace(2, math.log10(model.FCLK / 2), 600)
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        try:
            transfer = model.transfer(corner_parameters(Path(folder) / corner))
        except (decks.BenchError, model.ModelError) as error:
            raise measure.MeasureError(f"{corner}: {error}") from None
        gains = [20 * math.log10(abs(transfer.continuous(frequency))) for frequency in frequencies]
        line, = axis.semilogx(frequencies, gains, linewidth=0.9, label=f"model, {CORNER_LABELS[corner]}")
        if corner in tables:
            points = read_response(tables[corner])
            axis.semilogx([point[0] for point in points], [20 * math.log10(point[1]) for point in points], "+",
                          color=line.get_color(), markersize=8, label=f"transistors, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 20)
    axis.set_title("Frequency response of the held output")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, out)


PLOTS = {"hall": hall, "periods": periods, "step": step, "ripple": ripple, "mismatch": mismatch}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder")
    parser.add_argument("out")
    options = parser.parse_args(arguments)
    try:
        PLOTS[options.plot](options.folder, options.out)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
