"""Mismatch bench: one sample's branch charges and OTA gains through the z-domain model"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
CHARGES = ROOT / "benches" / "charges.sp"
OTA_GAIN = ROOT / "benches" / "ota_gain.sp"

CAPACITANCES = [model.figure_name(part, side) for part in model.UNITS for side in "pn"]
OTA_FIGURES = ["first_cm_mv", "second_cm_mv", "a0_first_db", "a0_second_db"]

# Widest output common-mode error that still leaves the OTA at its operating point
CM_LIMIT_MV = 50

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CIRCUIT_INCLUDE = re.compile(r"^\s*\.include\s+\S*\.\./circuits/", re.IGNORECASE)


class BenchError(Exception):
    """A run or a log that can't give the sample's figures."""


def deck_text(deck, header, netlist):
    """A bench deck on the sign-off models and cells.

    Its title comes first, then the header and the cells, then its body less its own includes of the circuits,
    which the cells replace.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} has no title line")
    body = [line for line in lines[1:] if not CIRCUIT_INCLUDE.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def printed_values(text, names):
    """The values that a log printed as 'name = number', one for each name asked for."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise BenchError(f"the run reported '{line.strip()}'")
        if "transient op started" in line.lower():
            raise BenchError("the operating point did not converge and fell back to a transient one")
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no line '{name} = number' was printed")
        if len(found[name]) > 1:
            raise BenchError(f"{name} was printed {len(found[name])} times")
        try:
            value = float(found[name][0])
        except ValueError:
            raise BenchError(f"unparsed value of {name}: '{found[name][0]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values[name] = value
    return values


def simulate(deck, header, netlist, folder, names):
    """Run one deck in batch mode, keep its log beside it, and return the figures asked for."""
    folder = Path(folder)
    path = folder / Path(deck).name
    path.write_text(deck_text(deck, header, netlist))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    print(f"mismatch: {path.name} ran in {time.monotonic() - start:.0f} s", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {path.name}")
    return printed_values(log, names)


def ota_gains(figures):
    """Both OTAs' DC gains as ratios, once their output common modes show a sound operating point."""
    for name in ("first_cm_mv", "second_cm_mv"):
        if abs(figures[name]) > CM_LIMIT_MV:
            raise BenchError(f"{name} is {figures[name]:.1f} mV, beyond {CM_LIMIT_MV} mV of VREF")
    return 10 ** (figures["a0_first_db"] / 20), 10 ** (figures["a0_second_db"] / 20)


def figures(capacitances, ota):
    """The sample's figures from its capacitances in fF and its OTA figures."""
    coefficients = model.Coefficients.from_capacitances(capacitances)
    a0_first, a0_second = ota_gains(ota)
    return {"gain": model.dc_gain(coefficients, a0_first, a0_second),
            "atten_db": model.attenuation_db(coefficients, a0_first, a0_second)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"mismatch: {os.environ.get('SIGNOFF_CORNER', 'no corner')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}",
              file=sys.stderr)
        capacitances = simulate(CHARGES, header, netlist, folder, CAPACITANCES + ["k1_k4"])
        ota = simulate(OTA_GAIN, header, netlist, folder, OTA_FIGURES)
        results = figures(capacitances, ota)
    except (BenchError, model.ModelError) as error:
        print(f"error: mismatch: {error}")
        return 1
    for name, value in {**capacitances, **ota, **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
