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


def bound(limits, name, side):
    """One bound of a row, min or max, from a mapping of row name to (min, max); None when not asked for."""
    if limits is None:
        return None
    if name not in limits:
        raise measure.MeasureError(f"no limits of row {name}")
    value = limits[name][0 if side == "min" else 1]
    if value is None:
        raise measure.MeasureError(f"row {name} has no {side}")
    return value


def limit_lines(axis, drawn, row, label, values, vertical=False, **style):
    """Dashed limit lines of a row at the values, with one legend entry, and the row added to drawn."""
    draw = axis.axvline if vertical else axis.axhline
    for index, value in enumerate(values):
        draw(value, linestyle="--", linewidth=0.9, label=label if index == 0 else None,
             **{"color": "tab:red", **style})
    drawn.append(row)


def hall(folder, out, limits=None):
    """The field reversal, with the function row's gain bounds on the field's mean over the last ripple period
    before the reversal and at the end. Returns the limits drawn."""
    data = measure.read_wrdata(Path(folder) / "hall.txt", ["vout", "v(clk)", "vhall"])
    instants, values = post.strobe_samples(data)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(data["time"] * 1e6, data["vout"] * 1e3, linewidth=0.6, label="output, continuous")
    axis.plot(instants * 1e6, values * 1e3, ".", markersize=2, label="output at strobes")
    axis.plot(data["time"] * 1e6, 5 * data["vhall"] * 1e3, "--", linewidth=0.8, label="5 x Hall voltage")
    drawn = []
    if limits is not None:
        low, high = bound(limits, "function", "min"), bound(limits, "function", "max")
        time, end, reversal = data["time"], data["time"][-1], 100e-6
        for index, (start, stop) in enumerate(((reversal - 8 * post.PERIOD, reversal), (end - 8 * post.PERIOD, end))):
            field = measure.average(time, data["vhall"], start, stop)
            edges = (time[0], reversal) if index == 0 else (reversal, end)
            axis.fill_between(np.array(edges) * 1e6, low * field * 1e3, high * field * 1e3, color="tab:red", alpha=0.15,
                              linewidth=0, label=f"gain {low:g} to {high:g} x field" if index == 0 else None)
        drawn.append("function")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("Field reversal from the spinning Hall-plate bench")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out)
    return drawn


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


def step_change(data, settle_window=8):
    """Step time, source step, and strobe instants with the output's change from its level before the step, as the
    step bench's figures take them."""
    time, source = data["time"], data["vin"]
    edges = measure.crossings(time, source - post.middle(source), 0.0, rising=source[-1] > source[0])
    if edges.size != 1:
        raise measure.MeasureError(f"expected one input step, found {edges.size}")
    size = measure.average(time, source, time[-1] - 20e-6, time[-1]) - measure.average(time, source, 0, edges[0] - 1e-6)
    instants, values = post.strobe_samples(data)
    before = values[instants < edges[0]]
    if before.size < settle_window:
        raise measure.MeasureError("too few samples before the step")
    return edges[0], size, instants, values - before[-settle_window:].mean()


def step(folder, out, limits=None):
    """The step response's strobe samples at the three corners, as the change from the level before the step, with
    the gain row's band, each corner's overshoot bound and the stretch row's 50% delay. Returns the limits drawn."""
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    drawn, sizes = [], []
    for corner in CORNERS:
        data = measure.read_wrdata(Path(folder) / corner / "step.txt", ["vout", "v(clk)", "vcm", "vin"])
        step_time, size, instants, change = step_change(data)
        sizes.append(size)
        shown = instants > step_time - 20e-6
        line, = axis.plot((instants[shown] - step_time) * 1e6, change[shown] * 1e3, ".-", markersize=2, linewidth=0.6,
                          label=CORNER_LABELS[corner])
        if limits is not None:
            final = change[-8:].mean()
            overshoot = bound(limits, "overshoot", "max")
            axis.axhline((1 + overshoot / 100) * final * 1e3, linestyle=":", linewidth=0.9, color=line.get_color(),
                         label=f"overshoot {overshoot:g}%, {corner}")
    if limits is not None:
        drawn.append("overshoot")
        low, high = bound(limits, "gain", "min"), bound(limits, "gain", "max")
        size = float(np.mean(sizes))
        axis.axhspan(low * size * 1e3, high * size * 1e3, color="tab:red", alpha=0.12, linewidth=0,
                     label=f"gain {low:g} to {high:g}")
        drawn.append("gain")
        limit_lines(axis, drawn, "step_delay", "50% delay, stretch", [bound(limits, "step_delay", "max")],
                    vertical=True)
    axis.set_xlabel("time after the input step (us)")
    axis.set_ylabel("output change at strobes (mV)")
    axis.set_title("Response to a 40 mV differential input step")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, out)
    return drawn


def ripple(folder, out, limits=None):
    """Input, output about its mean and CLK over sixteen clock periods with a square ripple at fclk/8, with the
    record's attenuation at fclk/8 against the row's bound. Returns the limits drawn."""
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
    drawn = []
    if limits is not None:
        attenuation = post.ripple(Path(folder))["atten_db"]
        least, margin = bound(limits, "atten_166k", "min"), bound(limits, "atten_166k_margin", "min")
        middle.set_title(f"166.7 kHz at {attenuation:.1f} dB below DC, row at least {least:g} dB "
                         f"(own row {margin:g} dB)", fontsize=8)
        drawn += ["atten_166k", "atten_166k_margin"]
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, out)
    return drawn


def mismatch(values_csv, out, limits=None):
    """Gain and fclk/8 attenuation of every mismatch seed, with the rows' gain band and least attenuation and the
    own row's. Returns the limits drawn."""
    found = read_values(values_csv, ["mismatch_gain", "mismatch_atten"])
    gains = dict(found["mismatch_gain"])
    attenuations = dict(found["mismatch_atten"])
    if set(gains) != set(attenuations):
        raise measure.MeasureError(f"{values_csv}: the gain and attenuation rows name different samples")
    samples = sorted(gains)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot([gains[name] for name in samples], [attenuations[name] for name in samples], "o", markersize=4,
              label="seeds")
    drawn = []
    if limits is not None:
        limit_lines(axis, drawn, "mismatch_gain", "gain row",
                    [bound(limits, "mismatch_gain", "min"), bound(limits, "mismatch_gain", "max")], vertical=True)
        limit_lines(axis, drawn, "mismatch_atten", "attenuation row", [bound(limits, "mismatch_atten", "min")])
        limit_lines(axis, drawn, "mismatch_atten_margin", "own attenuation row",
                    [bound(limits, "mismatch_atten_margin", "min")], color="tab:orange")
        axis.legend(fontsize=8, loc="lower right")
    axis.set_xlabel("DC gain")
    axis.set_ylabel("attenuation at 166.7 kHz (dB)")
    axis.set_title(f"{len(samples)} mismatch seeds at ss, 1.62 V, -40 C", fontsize=10)
    axis.grid(True, linewidth=0.3)
    save(figure, out)
    return drawn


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


def response(folder, tables, out, limits=None):
    """The model's continuous output at each corner's parameters, with the transistor gains of make response from a
    mapping of corner to its table. A lower panel shows the passband against DC with the -3 dB window and the
    peaking bound, and the upper one the attenuation row at fclk/8. Returns the limits drawn."""
    from . import decks, model
    from .response import corner_parameters

    frequencies = np.logspace(2, math.log10(model.FCLK / 2), 600)
    passband = np.linspace(1e3, 25e3, 400)
    figure, (axis, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100, gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        try:
            transfer = model.transfer(corner_parameters(Path(folder) / corner))
        except (decks.BenchError, model.ModelError) as error:
            raise measure.MeasureError(f"{corner}: {error}") from None
        gains = [20 * math.log10(abs(transfer.continuous(frequency))) for frequency in frequencies]
        line, = axis.semilogx(frequencies, gains, linewidth=0.9, label=f"model, {CORNER_LABELS[corner]}")
        lower.plot(passband / 1e3, [transfer.relative_db(frequency) for frequency in passband], linewidth=0.9,
                   color=line.get_color(), label=f"model, {corner}")
        if corner in tables:
            points = read_response(tables[corner])
            axis.semilogx([point[0] for point in points], [20 * math.log10(point[1]) for point in points], "+",
                          color=line.get_color(), markersize=8, label=f"transistors, {corner}")
    drawn = []
    if limits is not None:
        least = bound(limits, "atten_166k", "min")
        ideal_db = 20 * math.log10(abs(model.ideal_transfer().dc_gain()))
        axis.plot([model.RIPPLE], [ideal_db - least], "v", color="tab:red", markersize=7,
                  label=f"{least:g} dB below DC at 166.7 kHz")
        drawn.append("atten_166k")
        low, high = bound(limits, "f3db", "min"), bound(limits, "f3db", "max")
        lower.axvspan(low, high, color="tab:red", alpha=0.12, linewidth=0, label=f"-3 dB at {low:g} to {high:g} kHz")
        lower.plot([low, high], [-3, -3], color="tab:red", linewidth=1.2)
        drawn.append("f3db")
        limit_lines(lower, drawn, "peaking", "peaking row", [bound(limits, "peaking", "max")])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 20)
    axis.set_title("Frequency response of the held output")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    lower.set_xlabel("frequency (kHz)")
    lower.set_ylabel("gain against DC (dB)")
    lower.set_ylim(-4, 0.5)
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=7, loc="lower left")
    save(figure, out)
    return drawn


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
