"""Effective sampling instants of K1 and K3 from the skew bench"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import model
from .decks import BenchError, printed_values

# Input sides of the bench: the side that moves, its sign in the differential input, and the K1 and K3 branches
# that it feeds (K3 is crossed, so XP feeds K3N). Side 0 moves both inputs apart, as the ripple does, which gives
# both branches' differential instants: a side moved alone also moves VREF through the K1 branch's current.
SIDES = ((1, 1.0, "k1p", "k3n"), (2, -1.0, "k1n", "k3p"))
BOTH = (0, 1.0, "k1", "k3")

# The deck's loop over the sides
SIDE_LOOP = re.compile(r"(?m)^foreach side 1 2 0$")

# K4 over K1, the share of INT2's move that K4 takes back from INT1 in the same period
K4_OVER_K1 = model.UNITS["k4"] / model.UNITS["k1"]

# Smallest output moves that still resolve an instant
SMALLEST_INT1_V = 5e-3
SMALLEST_INT2_V = 1e-3

# Reached share of a ramp that a sound instant gives
SHARE_RANGE = (0.5, 1.1)

STAGES = ("step", "ramp")
INTEGRATORS = ("int1", "int2", "k4")
COMMON = (["ramp_end_ns", "ramp_ns", "move_v", "clock_rise_ns"]
          + [f"base_{integrator}_{pole}" for integrator in INTEGRATORS for pole in "pn"])


def side_names(side):
    return [f"{stage}_{integrator}_{pole}_{side}" for stage in STAGES for integrator in INTEGRATORS for pole in "pn"]


NAMES = COMMON + [name for side, *_ in (*SIDES, BOTH) for name in side_names(side)]
BOTH_NAMES = COMMON + side_names(BOTH[0])


def both_sides_deck(text):
    """The skew deck's text set to move both inputs at once, which gives the differential instants in three runs
    instead of seven."""
    text, count = SIDE_LOOP.subn(f"foreach side {BOTH[0]}", text)
    if count != 1:
        raise BenchError("the skew deck needs exactly one 'foreach side 1 2 0' line")
    return text


def differential(values, prefix):
    return values[f"{prefix.format(pole='p')}"] - values[f"{prefix.format(pole='n')}"]


def share(name, reached, full):
    """Reached share of the ramp's move for one branch."""
    value = reached / full
    low, high = SHARE_RANGE
    if not low <= value <= high:
        raise BenchError(f"{name} reached {value:.4g} of its step at the ramp's end, outside {low:g} to {high:g}")
    return value


def branch_instants(values, side, sign, first, third):
    """K1's and K3's instants in ns after the clock's rising edge, for the runs of one side.

    A branch that samples the node through a lag tau takes, at the ramp's end, the value the ramp had tau earlier, so
    it reaches the share 1 - tau/T of a step of the same size. INT2's move in phi2 holds K3's charge alone. INT1's
    move in the next phi1 holds K1's charge less K4's share of INT2's output at PHI1E's fall, where K4 samples it,
    which is taken back first.
    """
    ramp, end, move = values["ramp_ns"], values["ramp_end_ns"], values["move_v"]
    if ramp <= 0 or move <= 0:
        raise BenchError(f"the ramp of {ramp:g} ns and the move of {move:g} V must both be positive")
    input_move = sign * move
    moves = {}
    for integrator in INTEGRATORS:
        base = differential(values, f"base_{integrator}_{{pole}}")
        moves[integrator] = {stage: differential(values, f"{stage}_{integrator}_{{pole}}_{side}") - base
                             for stage in STAGES}
    int1, int2, k4 = moves["int1"], moves["int2"], moves["k4"]
    if abs(int2["step"]) < SMALLEST_INT2_V or abs(int1["step"]) < SMALLEST_INT1_V:
        raise BenchError(f"side {side}: the step moved INT1 by {int1['step']:.3g} V and INT2 by {int2['step']:.3g} V, "
                         "too little to resolve an instant")

    # K1's gain from the step, with K4's share taken back
    gain = int1["step"] / (input_move - K4_OVER_K1 * k4["step"])
    reached = int1["ramp"] / gain + K4_OVER_K1 * k4["ramp"]
    figures = {}
    for branch, fraction in ((first, share(first, reached, input_move)),
                             (third, share(third, int2["ramp"], int2["step"]))):
        figures[f"{branch}_instant_ns"] = end - ramp * (1 - fraction) - values["clock_rise_ns"]
    return figures


def instants(values):
    """Each branch's instant of each side, the skew of the two sides, and both branches' differential instants."""
    figures = {}
    for side in (*SIDES, BOTH):
        figures.update(branch_instants(values, *side))
    figures["skew_ns"] = max(abs(figures[f"{first}_instant_ns"] - figures[f"{third}_instant_ns"])
                             for _, _, first, third in SIDES)
    return figures


def both_instants(values):
    """K1's and K3's differential instants from the runs that move both inputs."""
    return branch_instants(values, *BOTH)


def read(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return printed_values(path.read_text(), NAMES)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    print(f"skew: instants from {options.folder}", file=sys.stderr)
    try:
        figures = instants(read(options.folder))
    except BenchError as error:
        print(f"error: skew: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
