"""z-domain model of the biquad"""

import cmath
import dataclasses
import math
import numbers
from dataclasses import dataclass

import numpy as np

FCLK = 4e6 / 3
PERIOD = 1 / FCLK
RIPPLE = FCLK / 8

# Hall source of the bench, a side
SOURCE_OHM = 500.0

# Unit counts of the core
# The INT2 injection is one unit, and its levels step by 7/30 of the INT1 injection's.
UNITS = {"ca": 117, "k1": 30, "k4": 6, "inj1": 1, "cb": 125, "k5": 16, "k6": 16, "k3": 7, "inj2": 1}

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


def check_residues(residues):
    try:
        first, second = (float(value) for value in residues)
    except (TypeError, ValueError):
        raise ModelError(f"settling residues must be two numbers, not {residues!r}") from None
    for value in (first, second):
        if not 0 <= value < 1:
            raise ModelError(f"a settling residue must lie in [0, 1), not {value}")
    return first, second


def polynomials(coefficients, a0=math.inf, a0_second=None, residues=(0.0, 0.0)):
    """Numerator and denominator of H(z) = Y/X in descending powers of z, for the strobe samples.

    INT1 takes K1 x(k) and -K4 y(k) in phi2 of period k; INT2 takes K5 v1(k) and K3 (x(k+1) - x(k)) in phi1 of
    period k+1, with K6 across it. An OTA gain leaves its summing node at -v/a0, so every capacitor on that node
    adds its ratio over a0 to the integrator's gain and leak terms. a0 is OTA1's gain and also OTA2's unless
    a0_second is given. residues holds the fraction r of each integrator's step that is still missing at the end
    of its phase, so the output lands at r v(k-1) + (1 - r) of its settled value.
    """
    c = coefficients
    leak1 = 1 / check_gain(a0)
    leak2 = leak1 if a0_second is None else 1 / check_gain(a0_second)
    left1, left2 = check_residues(residues)

    # INT1: g1 v1(k) = h1 v1(k-1) + s1 (K1 x(k) - K4 y(k))
    g1 = 1 + (1 + c.k1 + c.k4 + c.inj1) * leak1
    h1 = (1 - left1) * (1 + leak1) + left1 * g1
    s1 = 1 - left1

    # INT2: g2 y(k+1) = h2 y(k) + s2 (K5 v1(k) + K3 (x(k+1) - x(k)))
    g2 = (1 + c.k6) * (1 + leak2) + (c.k5 + c.k3 + c.inj2) * leak2
    h2 = (1 - left2) * (1 + (1 + c.k3 + c.inj2) * leak2) + left2 * g2
    s2 = 1 - left2

    # D(z) = (g2 z - h2)(g1 z - h1) + s1 s2 K4 K5 z, N(z) = s1 s2 K1 K5 z + s2 K3 (z - 1)(g1 z - h1)
    denominator = np.polymul([g2, -h2], [g1, -h1]) + np.array([0, s1 * s2 * c.k4 * c.k5, 0])
    numerator = s1 * s2 * c.k1 * c.k5 * np.array([0, 1, 0]) + s2 * c.k3 * np.polymul([1, -1], [g1, -h1])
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


# Range of each corner parameter, in the unit of its name
RANGES = {
    "unit_ff": (1.0, 1000.0),
    "a0_db": (20.0, 160.0),
    "gbw_mhz": (0.1, 1000.0),
    "ron_kohm": (1e-3, 1000.0),
    "phase_ns": (10.0, 0.5e9 * PERIOD),
    "r_side_ohm": (1.0, 1e5),
    "source_ohm": (0.0, 1e5),
    "node_pf": (1.0, 1e4),
    "hold_ratio": (0.9, 1.1),
}


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters besides the capacitor ratios.

    unit_ff is the unit capacitor, node_pf the anti-aliasing node a side without the K1 branch, phase_ns the shorter
    phase after non-overlap, and hold_ratio the track-and-hold's held over tracked output.
    """
    coefficients: Coefficients = None
    unit_ff: float = None
    a0_db: float = None
    gbw_mhz: float = None
    ron_kohm: float = None
    phase_ns: float = None
    r_side_ohm: float = None
    source_ohm: float = None
    node_pf: float = None
    hold_ratio: float = None

    def __post_init__(self):
        if self.coefficients is None:
            raise ModelError("parameter coefficients is missing")
        if not isinstance(self.coefficients, Coefficients):
            raise ModelError(f"parameter coefficients is not a set of coefficients: {self.coefficients!r}")
        for name, (low, high) in RANGES.items():
            value = getattr(self, name)
            if value is None:
                raise ModelError(f"parameter {name} is missing")
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ModelError(f"parameter {name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            if not low <= value <= high:
                raise ModelError(f"parameter {name} = {value:g} lies outside {low:g} to {high:g}")
            object.__setattr__(self, name, float(value))

    @property
    def a0(self):
        return 10 ** (self.a0_db / 20)

    def integrating_f(self):
        """C_A and C_B a side, in F."""
        return UNITS["ca"] * self.unit_ff * 1e-15, UNITS["cb"] * self.unit_ff * 1e-15


def feedback_factors(coefficients):
    """Feedback factor of INT1 in phi2 and of INT2 in phi1, from the capacitors on each summing node."""
    c = coefficients
    return 1 / (1 + c.k1 + c.k4 + c.inj1), (1 + c.k6) / (1 + c.k6 + c.k5 + c.k3 + c.inj2)


def time_constants(parameters):
    """Settling time constants in s, of each sampled branch and of each integrator's charge transfer.

    A sampled branch charges through its two switches. An integrator's transfer adds the OTA's closed-loop time
    constant, 1/(2 pi beta GBW), to that of its largest branch and switches, as a sum of time constants. The GBW is
    taken with OTA1's phi2 load, the heavier of the two.
    """
    c = parameters.coefficients
    ca, cb = parameters.integrating_f()
    switches = 2 * parameters.ron_kohm * 1e3
    taus = {"k1": switches * c.k1 * ca, "k4": switches * c.k4 * ca, "inj1": switches * c.inj1 * ca,
            "k5": switches * c.k5 * cb}

    # Charge transfers
    omega = 2 * math.pi * parameters.gbw_mhz * 1e6
    first, second = feedback_factors(c)
    taus["int1"] = 1 / (first * omega) + switches * max(c.k1, c.k4, c.inj1) * ca
    taus["int2"] = 1 / (second * omega) + switches * max(c.k5, c.k6, c.k3, c.inj2) * cb
    return taus


def residues(parameters):
    """Fraction exp(-t/tau) of each charge still missing at the end of its phase."""
    settle = parameters.phase_ns * 1e-9
    return {name: math.exp(-settle / tau) for name, tau in time_constants(parameters).items()}


def input_loss(parameters):
    """Designed input loss L of the anti-aliasing filter, in periodic steady state with a DC input.

    A side, the node holds C_node behind the source and R, and the K1 branch starts each phi1 empty. At the start
    of phi1 the branch takes the share s = C_K1/(C_node + C_K1) of the node's voltage; the deficit x - v then
    decays through R with the branch on, and through R alone for the rest of the period. The loss is the deficit
    left when phi1 ends and the branch is sampled.
    """
    resistance = parameters.r_side_ohm + parameters.source_ohm
    node = parameters.node_pf * 1e-12
    branch = parameters.coefficients.k1 * parameters.integrating_f()[0]
    sample = parameters.phase_ns * 1e-9

    share = branch / (node + branch)
    during = math.exp(-sample / (resistance * (node + branch)))
    after = math.exp(-(PERIOD - sample) / (resistance * node))
    return share * during / (1 - (1 - share) * during * after)


@dataclass(frozen=True)
class Transfer:
    """H(z) of the strobe samples, with what lies outside the loop.

    scale takes the input loss and the hold ratio, input_tau is the anti-aliasing filter's time constant, and the
    continuous output is a zero-order hold of the samples.
    """
    numerator: np.ndarray
    denominator: np.ndarray
    scale: float = 1.0
    input_tau: float = 0.0

    def sampled(self, frequency):
        z = cmath.exp(2j * math.pi * frequency / FCLK)
        filtered = 1 / (1 + 2j * math.pi * frequency * self.input_tau)
        return self.scale * filtered * np.polyval(self.numerator, z) / np.polyval(self.denominator, z)

    def continuous(self, frequency):
        angle = math.pi * frequency * PERIOD
        hold = math.sin(angle) / angle if angle else 1.0
        return self.sampled(frequency) * hold

    def dc_gain(self):
        return self.sampled(0.0).real

    def relative_db(self, frequency):
        """Continuous output against DC, in dB."""
        return 20 * math.log10(abs(self.continuous(frequency)) / abs(self.dc_gain()))

    def f3db_hz(self, step=50.0):
        """First frequency at which the continuous output is 3 dB below DC."""
        low = 0.0
        while self.relative_db(low + step) > -3:
            low += step
            if low > FCLK / 2:
                raise ModelError("the response stays within 3 dB of DC up to fclk/2")
        high = low + step
        while high - low > 1e-6:
            middle = (low + high) / 2
            low, high = (middle, high) if self.relative_db(middle) > -3 else (low, middle)
        return (low + high) / 2

    def peaking_db(self, points=4000):
        """Largest rise of the continuous output above DC in the passband, zero when none."""
        top = self.f3db_hz()
        return max(0.0, max(self.relative_db(top * k / points) for k in range(1, points + 1)))

    def step(self, count):
        """Strobe samples of the response to a unit step at sample 0."""
        b = self.scale * np.asarray(self.numerator, dtype=float) / self.denominator[0]
        a = np.asarray(self.denominator, dtype=float) / self.denominator[0]
        x, y = np.ones(count), np.zeros(count)
        for n in range(count):
            y[n] = sum(b[k] * x[n - k] for k in range(3) if n >= k) - sum(a[k] * y[n - k] for k in (1, 2) if n >= k)
        return y


def ideal_transfer():
    return Transfer(*polynomials(Coefficients.ideal()))


def transfer(parameters):
    """The corner's H(z): sampled branches and integrators that settle in part, finite OTA gain, input loss and
    hold ratio."""
    c = parameters.coefficients
    left = residues(parameters)

    # Take the charge that each sampled branch reached
    sampled = dataclasses.replace(c, **{name: getattr(c, name) * (1 - left[name]) for name in ("k1", "k4", "inj1", "k5")})
    numerator, denominator = polynomials(sampled, parameters.a0, residues=(left["int1"], left["int2"]))

    # Anti-aliasing pole with the K1 branch on the node
    resistance = parameters.r_side_ohm + parameters.source_ohm
    capacitance = parameters.node_pf * 1e-12 + c.k1 * parameters.integrating_f()[0]
    scale = (1 - input_loss(parameters)) * parameters.hold_ratio
    return Transfer(numerator, denominator, scale, resistance * capacitance)
