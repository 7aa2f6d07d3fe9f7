"""Model bench: the corner's block figures through the z-domain model, against a transistor step"""

import math
import os
import sys
from pathlib import Path

from . import measure, model, post
from .decks import ROOT, BenchError, environment, missing_blocks, printed_values, run
from .mismatch import CAPACITANCES, CM_LIMIT_MV

BENCHES = ROOT / "benches"
STEP = BENCHES / "step.sp"

# Block decks and the figures that each must print
DECKS = {
    "charges": (BENCHES / "charges.sp", CAPACITANCES),
    "ota": (BENCHES / "ota.sp", ["vocm_mv", "a0_db", "gbw_mhz"]),
    "switch": (BENCHES / "switch.sp", ["ron_kohm"]),
    "aa": (BENCHES / "aa.sp", ["r_side_ohm", "f3db_khz"]),
    "hold": (BENCHES / "hold.sp", ["gain_error_pct"]),
    "nogen": (BENCHES / "nogen.sp", ["phase_loss_ns"]),
}

# Half a clock period, in ns
HALF_PERIOD_NS = 0.5e9 * model.PERIOD


def parameters(figures):
    """The model's parameters from the block decks' figures."""
    charges, ota, aa = figures["charges"], figures["ota"], figures["aa"]
    if abs(ota["vocm_mv"]) > CM_LIMIT_MV:
        raise BenchError(f"the OTA's output common mode is {ota['vocm_mv']:.1f} mV, beyond {CM_LIMIT_MV} mV of VREF")
    coefficients = model.Coefficients.from_capacitances(charges)

    # Anti-aliasing node a side less the K1 branch, from the corner with K1 on it
    branch_pf = 0.5e-3 * (charges["k1p_ff"] + charges["k1n_ff"])
    total_pf = 1e12 / (2 * math.pi * aa["f3db_khz"] * 1e3 * (aa["r_side_ohm"] + model.SOURCE_OHM))
    return model.Parameters(
        coefficients=coefficients,
        unit_ff=(charges["ca_p_ff"] + charges["ca_n_ff"]) / (2 * model.UNITS["ca"]),
        a0_db=ota["a0_db"],
        gbw_mhz=ota["gbw_mhz"],
        ron_kohm=figures["switch"]["ron_kohm"],
        phase_ns=HALF_PERIOD_NS - figures["nogen"]["phase_loss_ns"],
        r_side_ohm=aa["r_side_ohm"],
        source_ohm=model.SOURCE_OHM,
        node_pf=total_pf - branch_pf,
        hold_ratio=1 + figures["hold"]["gain_error_pct"] / 100)


def results(corner, step_gain):
    """The model's figures at the corner, and its DC gain against the transistor step's."""
    transfer = model.transfer(corner)
    model_gain = transfer.dc_gain()
    if abs(step_gain) < 1:
        raise BenchError(f"the transistor step's gain is {step_gain:.4g}")
    taus = model.time_constants(corner)
    left = model.residues(corner)
    c = corner.coefficients
    return {
        "f3db_khz": transfer.f3db_hz() / 1e3,
        "peaking_db": transfer.peaking_db(),
        "gain_error_pct": 100 * abs(model_gain - step_gain) / abs(step_gain),
        "model_gain": model_gain,
        "step_gain": step_gain,
        "a0_db": corner.a0_db,
        "gbw_mhz": corner.gbw_mhz,
        "ron_kohm": corner.ron_kohm,
        "r_side_ohm": corner.r_side_ohm,
        "node_pf": corner.node_pf,
        "input_loss_pct": 100 * model.input_loss(corner),
        "phase_ns": corner.phase_ns,
        "hold_ratio": corner.hold_ratio,
        "unit_ff": corner.unit_ff,
        "k1_k4": c.k1 / c.k4,
        "k6": c.k6,
        "k4_k5": c.k4 * c.k5,
        "tau_int1_ns": 1e9 * taus["int1"],
        "tau_int2_ns": 1e9 * taus["int2"],
        "residue_int1_ppm": 1e6 * left["int1"],
        "residue_int2_ppm": 1e6 * left["int2"],
        "residue_k1_ppm": 1e6 * left["k1"],
    }


def step_gain(header, netlist, folder):
    """DC gain of the whole filter's transistor step, measured as the step bench's post-processing does."""
    run(STEP, header, netlist, folder, "model", missing_blocks(STEP, netlist))
    try:
        return post.step(Path(folder))["gain"]
    except measure.MeasureError as error:
        raise BenchError(f"step: {error}") from None


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        print(f"model: {os.environ.get('SIGNOFF_CORNER', 'no corner')}", file=sys.stderr)
        figures = {}
        for name, (deck, names) in DECKS.items():
            log = run(deck, header, netlist, folder, "model", missing_blocks(deck, netlist))
            try:
                figures[name] = printed_values(log, names)
            except BenchError as error:
                raise BenchError(f"{name}: {error}") from None
        corner = parameters(figures)
        values = results(corner, step_gain(header, netlist, folder))
    except (BenchError, model.ModelError) as error:
        print(f"error: model: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
