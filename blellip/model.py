"""z-domain model of the biquad"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

FCLK = 4e6 / 3
RIPPLE = FCLK / 8

# Unit counts of the core
# The INT2 injection capacitor is one 2.3 um square, 7/30 of a unit by design.
UNITS = {"ca": 118, "k1": 30, "k4": 6, "inj1": 1, "cb": 125, "k5": 16, "k6": 16, "k3": 7, "inj2": 7 / 30}

# Branches of each integrator
INT1_BRANCHES = ("k1", "k4", "inj1")
INT2_BRANCHES = ("k3", "k5", "k6", "inj2")


class ModelError(Exception):
    """Coefficients that can't give a transfer."""


def figure_name(part, side):
    """Name of a capacitance as the charges bench prints it, in fF: k1p_ff, ca_n_ff."""
    if part in ("ca", "cb"):
        return f"{part}_{side}_ff"
    return f"{part}{side}_ff"


def ideal_capacitances(unit_ff=1.0):
    """Both sides of every branch at their unit counts."""
    return {figure_name(part, side): count * unit_ff for part, count in UNITS.items() for side in "pn"}


def read_capacitance(capacitances, name):
    if name not in capacitances:
        raise ModelError(f"coefficient {name} is missing")
    try:
        value = float(capacitances[name])
    except (TypeError, ValueError):
        raise ModelError(f"coefficient {name} is not a number: {capacitances[name]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"coefficient {name} must be positive and finite, not {value}")
    return value


@dataclass(frozen=True)
class Coefficients:
    """Differential capacitor ratios: K1, K4 and the INT1 injection over C_A; K3, K5, K6 and the INT2 injection
    over C_B."""
    k1: float
    k3: float
    k4: float
    k5: float
    k6: float
    inj1: float
    inj2: float

    @classmethod
    def from_capacitances(cls, capacitances):
        """Combine both sides of each branch, in any one unit, into the differential ratios.

        A side's charge acts on the differential output through the sum of both sides' integrating capacitors,
        since the common-mode feedback holds the output common mode. The common-mode charge that a side mismatch
        leaves moves only the summing nodes' common mode, and acts on the differential output only to second order.
        """
        def both(part):
            return read_capacitance(capacitances, figure_name(part, "p")) + read_capacitance(capacitances, figure_name(part, "n"))

        int1 = both("ca")
        int2 = both("cb")
        ratios = {part: both(part) / int1 for part in INT1_BRANCHES}
        ratios.update({part: both(part) / int2 for part in INT2_BRANCHES})
        return cls(**ratios)

    @classmethod
    def ideal(cls):
        return cls.from_capacitances(ideal_capacitances())


def check_gain(a0):
    try:
        a0 = float(a0)
    except (TypeError, ValueError):
        raise ModelError(f"OTA gain is not a number: {a0!r}") from None
    if math.isnan(a0) or a0 <= 1:
        raise ModelError(f"OTA gain must exceed 1, not {a0}")
    return a0


def polynomials(coefficients, a0=math.inf, a0_second=None):
    """Numerator and denominator of H(z) = Y/X in descending powers of z, for the strobe samples.

    INT1 takes K1 x(k) and -K4 y(k) in phi2 of period k; INT2 takes K5 v1(k) and K3 (x(k+1) - x(k)) in phi1 of
    period k+1, with K6 across it. An OTA gain leaves its summing node at -v/a0, so every capacitor on that node
    adds its ratio over a0 to the integrator's gain and leak terms. a0 is OTA1's gain and also OTA2's unless
    a0_second is given.
    """
    c = coefficients
    leak1 = 1 / check_gain(a0)
    leak2 = leak1 if a0_second is None else 1 / check_gain(a0_second)

    # INT1: g1 v1(k) = h1 v1(k-1) + K1 x(k) - K4 y(k)
    g1 = 1 + (1 + c.k1 + c.k4 + c.inj1) * leak1
    h1 = 1 + leak1

    # INT2: g2 y(k+1) = h2 y(k) + K5 v1(k) + K3 (x(k+1) - x(k))
    g2 = (1 + c.k6) * (1 + leak2) + (c.k5 + c.k3 + c.inj2) * leak2
    h2 = 1 + (1 + c.k3 + c.inj2) * leak2

    # D(z) = (g2 z - h2)(g1 z - h1) + K4 K5 z, N(z) = K1 K5 z + K3 (z - 1)(g1 z - h1)
    denominator = np.polymul([g2, -h2], [g1, -h1]) + np.array([0, c.k4 * c.k5, 0])
    numerator = c.k1 * c.k5 * np.array([0, 1, 0]) + c.k3 * np.polymul([1, -1], [g1, -h1])
    return numerator, denominator


def response(coefficients, frequency, a0=math.inf, a0_second=None):
    """H at a frequency in Hz."""
    numerator, denominator = polynomials(coefficients, a0, a0_second)
    z = cmath.exp(2j * math.pi * frequency / FCLK)
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def dc_gain(coefficients, a0=math.inf, a0_second=None):
    return response(coefficients, 0.0, a0, a0_second).real


def attenuation_db(coefficients, a0=math.inf, a0_second=None, frequency=RIPPLE):
    """Attenuation at a frequency, fclk/8 unless given, relative to DC."""
    dc = abs(dc_gain(coefficients, a0, a0_second))
    return 20 * math.log10(dc / abs(response(coefficients, frequency, a0, a0_second)))


def normalised_denominator(coefficients, a0=math.inf):
    """D(z) over its leading coefficient."""
    _, denominator = polynomials(coefficients, a0)
    return denominator / denominator[0]


def zero_frequency(coefficients, a0=math.inf):
    """Frequency in Hz of the upper zero of the pair."""
    numerator, _ = polynomials(coefficients, a0)
    roots = np.roots(numerator)
    return max(abs(cmath.phase(root)) for root in roots) / (2 * math.pi) * FCLK
