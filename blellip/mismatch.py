"""Mismatch bench: one sample's block figures through the whole z-domain model"""

import functools
import os
import re
import sys
from pathlib import Path

from . import model, modelbench
from .decks import ROOT, BenchError, deck_text, environment, printed_values, simulate
from .modelbench import CHARGE_FIGURES, CHARGES, CM_LIMIT_MV

OTA_GAIN = ROOT / "benches" / "ota_gain.sp"

# Block decks that each seed runs with its own mismatch. The others run once with the kit's mismatch off, and every
# seed takes their figures, because mismatch moves them too little to reach the notch.
SEEDED = ("charges", "skew")
NOMINAL = tuple(name for name in modelbench.DECKS if name not in SEEDED)

MISMATCH_SWITCH = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$")

CAPACITANCES = model.UNIT_FIGURES
OTA_FIGURES = ["first_cm_mv", "second_cm_mv", "a0_first_db", "a0_second_db"]


def ota_gains(figures):
    """Both OTAs' DC gains in dB, once their output common modes show a sound operating point."""
    for name in ("first_cm_mv", "second_cm_mv"):
        if abs(figures[name]) > CM_LIMIT_MV:
            raise BenchError(f"{name} is {figures[name]:.1f} mV, beyond {CM_LIMIT_MV} mV of VREF")
    return figures["a0_first_db"], figures["a0_second_db"]


def figures(blocks, ota):
    """The sample's figures from its block figures, as the model bench reads them, and both OTAs' gains.

    The sample's own OTA gains replace the OTA deck's, which has one OTA. Its attenuation is the worst of the ripple
    cases and the swept edge phases, each with the sample's own sampling instants.
    """
    first, second = ota_gains(ota)
    blocks = {**blocks, "ota": {**blocks["ota"], "a0_db": first}}
    corner = modelbench.parameters(blocks, a0_second_db=second)
    notches = modelbench.notch_figures(corner)
    c = corner.coefficients
    return {"gain": model.transfer(corner).dc_gain(),
            "atten_db": notches["model_atten_db"],
            **notches,
            "atten_strobe_db": model.attenuation_db(c, corner.a0, corner.a0_second),
            "k1_k4": c.k1 / c.k4,
            "k1_instant_ns": corner.k1_instant_ns,
            "k3_instant_ns": corner.k3_instant_ns,
            "input_loss_pct": 100 * model.input_loss(corner),
            "hold_ratio": corner.hold_ratio}


def nominal_header(header, folder):
    """A copy of the sample's header with the kit's mismatch switched off."""
    text, count = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=0", Path(header).read_text())
    if count != 1:
        raise BenchError(f"the header needs exactly one '.param MC_MM_SWITCH=' line, and has {count}")
    path = Path(folder) / "nominal_header.spice"
    path.write_text(text)
    return path


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"mismatch: {os.environ.get('SIGNOFF_CORNER', 'no corner')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}",
              file=sys.stderr)
        # Share the nominal block figures between the seeds
        # The seed that claims them first runs them before its own decks, and the others read them after theirs.
        nominal = nominal_header(header, folder)
        store, first = modelbench.shared_store(nominal, netlist, folder, NOMINAL)
        compute = functools.partial(modelbench.block_logs, nominal, netlist, folder, "mismatch", NOMINAL)
        shared = modelbench.shared_blocks(store, compute, folder, "mismatch") if first else None

        seeded = modelbench.block_logs(header, netlist, folder, "mismatch", SEEDED)
        ota = simulate(OTA_GAIN, header, netlist, folder, OTA_FIGURES)
        shared = shared or modelbench.shared_blocks(store, compute, folder, "mismatch")
        blocks = {**shared, **seeded}
        results = figures(blocks, ota)
    except (BenchError, model.ModelError) as error:
        print(f"error: mismatch: {error}")
        return 1
    for name, value in {**blocks["charges"], **ota, **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
