"""Plots of bench records for the datasheet"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, post  # noqa: E402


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
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}")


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
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}")


PLOTS = {"hall": hall, "periods": periods}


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
