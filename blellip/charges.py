"""Zero, notch and passband of the core from its branch charges"""

import argparse
import os
import sys
from pathlib import Path

from . import model
from .decks import BenchError, printed_values

# Per-period K3 charge and phi2 feedthrough a side, besides the model's capacitances
PERIOD_K3 = {"k3p_ff": "k3p_period_ff", "k3n_ff": "k3n_period_ff"}
PHI2 = ("k3p_phi2_ff", "k3n_phi2_ff")
NAMES = [model.figure_name(part, side) for part in model.UNITS for side in "pn"] + list(PERIOD_K3.values()) + list(PHI2)

# The INT2 injection's levels step by 7/30 of the INT1 injection's, from 7 of 30 divider segments
TAP_RATIO = 7 / 30

# Strobe samples of the step response, about 300 us
STEP_SAMPLES = 400


def period_capacitances(figures):
    """The capacitances that the strobe samples see: K3 from the charge over the period after a phi2 step."""
    capacitances = {name: figures[name] for name in NAMES if name not in PHI2}
    for name, period in PERIOD_K3.items():
        capacitances[name] = figures[period]
    return capacitances


def test_capacitances(figures):
    """The test path in place of the input: INT1's injection as K1, INT2's injection at its level step as K3."""
    capacitances = period_capacitances(figures)
    for side in "pn":
        capacitances[f"k1{side}_ff"] = figures[f"inj1{side}_ff"]
        capacitances[f"k3{side}_ff"] = figures[f"inj2{side}_ff"] * TAP_RATIO
    return capacitances


def overshoot_pct(transfer):
    samples = transfer.step(STEP_SAMPLES)
    final = transfer.dc_gain()
    return max(0.0, 100 * (samples.max() - final) / final)


def figures(values):
    """The core's figures from its printed charges in fF."""
    normal = model.Coefficients.from_capacitances(period_capacitances(values))
    test = model.Coefficients.from_capacitances(test_capacitances(values))
    transfer = model.Transfer(*model.polynomials(normal))
    zero = model.zero_frequency(normal)
    test_zero = model.zero_frequency(test)
    return {
        "zero_khz": zero / 1e3,
        "zero_error_pct": 100 * (zero / model.RIPPLE - 1),
        "notch_db": model.attenuation_db(normal),
        "phi2_ff": max(abs(values[name]) for name in PHI2),
        "test_zero_error_pct": 100 * (test_zero / model.RIPPLE - 1),
        "test_notch_db": model.attenuation_db(test),
        "gain": transfer.dc_gain(),
        "f3db_khz": transfer.f3db_hz() / 1e3,
        "peaking_db": transfer.peaking_db(),
        "overshoot_pct": overshoot_pct(transfer),
    }


def read(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return printed_values(path.read_text(), NAMES)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    print(f"charges: figures from {options.folder}", file=sys.stderr)
    try:
        results = figures(read(options.folder))
    except (BenchError, model.ModelError) as error:
        print(f"error: charges: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
