"""Zero, notch and passband of the core from its branch charges"""

import argparse
import os
import sys
from pathlib import Path

from . import model
from .decks import BenchError, printed_values

NAMES = model.UNIT_FIGURES + model.K3_FIGURES
PHI2 = tuple(model.k3_figure_name("phi2", side) for side in "pn")

# The INT2 injection's levels step by 7/30 of the INT1 injection's, from 7 of 30 divider segments
TAP_RATIO = 7 / 30

# The S2 node takes its sample at PHI2E's fall, half a period after K3's at PHI1E's fall
S2_DELAY = model.PERIOD / 2

# Strobe samples of the step response, about 300 us
STEP_SAMPLES = 400


def test_capacitances(figures):
    """The test path in place of the input: INT1's injection as K1, INT2's injection at its level step as K3."""
    capacitances = {name: figures[name] for name in model.UNIT_FIGURES}
    for side in "pn":
        capacitances[f"k1{side}_ff"] = figures[f"inj1{side}_ff"]
        capacitances[f"k3{side}_ff"] = figures[f"inj2{side}_ff"] * TAP_RATIO
    return capacitances


def overshoot_pct(transfer):
    samples = transfer.step(STEP_SAMPLES)
    final = transfer.dc_gain()
    return max(0.0, 100 * (samples.max() - final) / final)


def figures(values):
    """The core's figures from its printed charges in fF.

    K3 is taken as the model takes it: its charge from a phi1 step, with the S2 node's share returned from a
    sample half a period later.
    """
    normal = model.Coefficients.from_charges(values)
    test = model.Coefficients.from_capacitances(test_capacitances(values))
    transfer = model.strobe_transfer(normal, s2_delay=S2_DELAY)
    test_transfer = model.strobe_transfer(test)
    zero = transfer.zero_hz()
    return {
        "zero_khz": zero / 1e3,
        "zero_error_pct": 100 * (zero / model.RIPPLE - 1),
        "notch_db": transfer.attenuation_db(),
        "phi2_ff": max(abs(values[name]) for name in PHI2),
        "test_zero_error_pct": 100 * (test_transfer.zero_hz() / model.RIPPLE - 1),
        "test_notch_db": test_transfer.attenuation_db(),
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
