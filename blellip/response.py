"""Passband response of the whole transistor filter against the z-domain model"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, model, modelbench
from .decks import ROOT, BenchError, deck_text, execute, missing_blocks

DECK = ROOT / "benches" / "response.sp"
FREQUENCIES_HZ = (2.5e3, 5e3, 10e3, 15e3, 20e3)

# Settling before the window, and the least window
# The pole pair's envelope decays with 2Q/w0 = 12.5 us, so 100 us leaves 0.03% of the start.
SETTLE = 100e-6
WINDOW = 100e-6


def periods(frequency):
    """Whole periods of the tone that cover the least window."""
    return max(1, math.ceil(WINDOW * frequency - 1e-9))


def tone_deck(text, frequency):
    """A response deck's text set to one frequency, long enough to settle and hold the window."""
    # Run one clock period past the window, so that rounding of the length never cuts it
    stop = SETTLE + periods(frequency) / frequency + model.PERIOD
    text, frequencies = re.subn(r"(?m)^\.param freq=\S+$", f".param freq={frequency:.9g}", text)
    text, lengths = re.subn(r"(?m)^let stop = \S+$", f"let stop = {stop:.9g}", text)
    if frequencies != 1 or lengths != 1:
        raise BenchError("the response deck needs exactly one '.param freq=' line and one 'let stop =' line")
    return text


def corner_parameters(folder):
    """The model's parameters from the block logs of a model bench run."""
    figures = {}
    for name, (deck, _) in modelbench.DECKS.items():
        log = Path(folder) / f"{Path(deck).stem}.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        try:
            figures[name] = modelbench.block_figures(name, log.read_text())
        except BenchError as error:
            raise BenchError(f"{log.name}: {error}") from None
    return modelbench.parameters(figures)


def start_up_folder(folder, given=None):
    """The folder of the sign-off run's ngspice start-up file, which the kit needs at the slow corner."""
    path = Path(given) if given else Path(folder).parents[2] / "spice"
    if not (path / ".spiceinit").is_file():
        raise BenchError(f"{path / '.spiceinit'} is missing")
    return path.resolve()


def measured_gain(record, frequency):
    """Differential output over source amplitude at the tone, over whole periods after settling."""
    data = measure.read_wrdata(record, ["vout", "v(clk)", "vin"])
    count = periods(frequency)
    _, output = measure.tone(data["time"], data["vout"], frequency, SETTLE, count)
    _, source = measure.tone(data["time"], data["vin"], frequency, SETTLE, count)
    if abs(source) < 1e-3:
        raise measure.MeasureError(f"the source carries no tone at {frequency:g} Hz")
    return abs(output) / abs(source)


def tone_gain(frequency, header, netlist, base, blocks):
    folder = Path(base) / f"tone_{frequency / 1e3:g}k"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK.name
    path.write_text(tone_deck(deck_text(DECK, header, netlist, blocks), frequency))
    execute(path, f"response {frequency / 1e3:g} kHz")
    return measured_gain(folder / "response.txt", frequency)


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("git could not name the commit")
    return result.stdout.strip()


def table(frequencies, measured, transfer):
    rows = ["frequency_khz,transistor_gain,model_gain,difference_pct"]
    for frequency, gain in zip(frequencies, measured):
        expected = abs(transfer.continuous(frequency))
        rows.append(f"{frequency / 1e3:g},{gain:.5f},{expected:.5f},{100 * (gain / expected - 1):+.3f}")
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, required=True, help="a corner's run folder of the model bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--spice-init", type=Path, help="the sign-off run's spice folder, if not beside the run")
    parser.add_argument("--frequencies", type=float, nargs="+", help="tones in kHz, in place of the passband set")
    options = parser.parse_args(arguments)
    frequencies = tuple(1e3 * value for value in options.frequencies) if options.frequencies else FREQUENCIES_HZ
    try:
        folder = options.folder.resolve()
        corner = folder.name
        header, netlist = folder / "header.spice", folder / "cells.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        # Run ngspice with sign-off's start-up file, without which the kit stops at slow_cold
        os.environ["SPICE_USERINIT_DIR"] = str(start_up_folder(folder, options.spice_init))
        transfer = model.transfer(corner_parameters(folder))
        print(f"response: model at the parameters of {folder}", file=sys.stderr)
        blocks = missing_blocks(DECK, netlist)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            measured = list(pool.map(lambda frequency: tone_gain(frequency, header, netlist, folder / "response", blocks),
                                     frequencies))
        name = commit()
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"error: response: {error}")
        return 1
    lines = [f"# Generated by make response (python3 -m blellip.response) on commit {name}: the whole filter with "
             f"the extracted core at {corner}, against the z-domain model at the block figures of the same {corner} run"]
    lines += table(frequencies, measured, transfer)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
