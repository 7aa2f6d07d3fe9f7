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


PLOTS = {"hall": hall}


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
