"""Mismatch bench: one sample's branch charges and OTA gains through the z-domain model"""

import os
import sys

from . import model
from .decks import ROOT, BenchError, deck_text, environment, printed_values, simulate

CHARGES = ROOT / "benches" / "charges.sp"
OTA_GAIN = ROOT / "benches" / "ota_gain.sp"

CAPACITANCES = [model.figure_name(part, side) for part in model.UNITS for side in "pn"]
OTA_FIGURES = ["first_cm_mv", "second_cm_mv", "a0_first_db", "a0_second_db"]

# Widest output common-mode error that still leaves the OTA at its operating point
CM_LIMIT_MV = 50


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
