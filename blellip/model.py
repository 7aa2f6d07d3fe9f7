"""z-domain model of the biquad"""

import cmath
import dataclasses
import math
import numbers
from dataclasses import dataclass

import numpy as np

from . import measure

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

# K3's charges besides its phi1 figure: over the period after a step in mid-phi2, and before PHI2 falls
K3_TERMS = ("period", "phi2")


class ModelError(Exception):
    """Coefficients that can't give a transfer."""


def figure_name(part, side):
    """Name of a capacitance as the charges bench prints it, in fF: k1p_ff, ca_n_ff."""
    if part in ("ca", "cb"):
        return f"{part}_{side}_ff"
    return f"{part}{side}_ff"


def k3_figure_name(term, side):
    """Name of one of K3's other charges as the charges bench prints it, in fF per volt: k3p_period_ff."""
    return f"k3{side}_{term}_ff"


UNIT_FIGURES = [figure_name(part, side) for part in UNITS for side in "pn"]
K3_FIGURES = [k3_figure_name(term, side) for term in K3_TERMS for side in "pn"]


def ideal_capacitances(unit_ff=1.0):
    """Both sides of every branch at their unit counts."""
    return {figure_name(part, side): count * unit_ff for part, count in UNITS.items() for side in "pn"}


def ideal_charges(unit_ff=1.0):
    """Ideal capacitances, with K3's whole charge in phi1 and nothing through S2 or into the held output."""
    charges = ideal_capacitances(unit_ff)
    for side in "pn":
        charges[k3_figure_name("period", side)] = UNITS["k3"] * unit_ff
        charges[k3_figure_name("phi2", side)] = 0.0
    return charges


def read_charge(charges, name):
    if name not in charges:
        raise ModelError(f"coefficient {name} is missing")
    try:
        value = float(charges[name])
    except (TypeError, ValueError):
        raise ModelError(f"coefficient {name} is not a number: {charges[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"coefficient {name} must be finite, not {value}")
    return value


def read_capacitance(capacitances, name):
    value = read_charge(capacitances, name)
    if value <= 0:
        raise ModelError(f"coefficient {name} must be positive and finite, not {value}")
    return value


@dataclass(frozen=True)
class Coefficients:
    """Differential capacitor ratios: K1, K4 and the INT1 injection over C_A; K3, K5, K6 and the INT2 injection
    over C_B.

    s2_path is the part of K3's charge that the S2 node takes from VREF until PHI2E falls, and feedthrough the
    charge that the input puts into INT2 while the hold tracks, both over C_B.
    """
    k1: float
    k3: float
    k4: float
    k5: float
    k6: float
    inj1: float
    inj2: float
    s2_path: float = 0.0
    feedthrough: float = 0.0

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
    def from_charges(cls, charges):
        """Ratios of the capacitances, with K3's S2 path and its feedthrough into the held output.

        A step in phi1 gives K3's charge. A step in mid-phi2 gives less over the period, because the S2 node takes
        the difference from VREF until PHI2E falls, and it puts the phi2 figure into INT2 before PHI2 falls.
        """
        coefficients = cls.from_capacitances(charges)
        int2 = sum(read_capacitance(charges, figure_name("cb", side)) for side in "pn")
        phi1 = sum(read_capacitance(charges, figure_name("k3", side)) for side in "pn")
        period = sum(read_capacitance(charges, k3_figure_name("period", side)) for side in "pn")
        phi2 = sum(read_charge(charges, k3_figure_name("phi2", side)) for side in "pn")
        return dataclasses.replace(coefficients, s2_path=(phi1 - period) / int2, feedthrough=phi2 / int2)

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


@dataclass(frozen=True)
class Integrators:
    """Each integrator's charge equation, g v(k) = h v(k-1) + s q(k), with q its charge over its integrating
    capacitor."""
    g1: float
    h1: float
    s1: float
    g2: float
    h2: float
    s2: float


def integrators(coefficients, a0=math.inf, a0_second=None, residues=(0.0, 0.0)):
    """Both integrators' charge equations.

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

    # INT2: g2 y(k+1) = h2 y(k) + s2 (K5 v1(k) + K3 (x(k+1) - x(k)))
    g2 = (1 + c.k6) * (1 + leak2) + (c.k5 + c.k3 + c.inj2) * leak2
    h2 = (1 - left2) * (1 + (1 + c.k3 + c.inj2) * leak2) + left2 * g2
    return Integrators(g1, h1, 1 - left1, g2, h2, 1 - left2)


def numerator_parts(coefficients, terms):
    """The parts of N(z) by the instant at which each takes the input: K1's, K3's and the S2 node's.

    K1's part is s1 s2 K1 K5 z and K3's s2 K3 (z - 1)(g1 z - h1). The S2 node holds the share S of K3's charge
    that the input moved between K3's sample and PHI2E's fall, and INT2 takes it in the next phi1, so the S2 part
    -s2 S (g1 z - h1) samples at PHI2E's fall and is taken back from K3's.
    """
    c, i = coefficients, terms
    first = i.s1 * i.s2 * c.k1 * c.k5 * np.array([1.0, 0.0])
    third = i.s2 * c.k3 * np.polymul([1, -1], [i.g1, -i.h1])
    returned = -i.s2 * c.s2_path * np.array([i.g1, -i.h1])
    return first, third, returned


def polynomials(coefficients, a0=math.inf, a0_second=None, residues=(0.0, 0.0)):
    """Numerator and denominator of H(z) = Y/X in descending powers of z, for the strobe samples with every branch
    taking the input at the same instant."""
    c = coefficients
    i = integrators(coefficients, a0, a0_second, residues)

    # D(z) = (g2 z - h2)(g1 z - h1) + s1 s2 K4 K5 z, N(z) = s1 s2 K1 K5 z + s2 K3 (z - 1)(g1 z - h1)
    denominator = np.polymul([i.g2, -i.h2], [i.g1, -i.h1]) + np.array([0, i.s1 * i.s2 * c.k4 * c.k5, 0])
    first, third, _ = numerator_parts(c, i)
    return np.polyadd(first, third), denominator


def response(coefficients, frequency, a0=math.inf, a0_second=None):
    """H at a frequency in Hz."""
    numerator, denominator = polynomials(coefficients, a0, a0_second)
    z = cmath.exp(2j * math.pi * frequency / FCLK)
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def dc_gain(coefficients, a0=math.inf, a0_second=None):
    return response(coefficients, 0.0, a0, a0_second).real


def attenuation_db(coefficients, a0=math.inf, a0_second=None, frequency=RIPPLE):
    """Attenuation of the strobe samples at a frequency, fclk/8 unless given, relative to DC."""
    dc = abs(dc_gain(coefficients, a0, a0_second))
    return 20 * math.log10(dc / abs(response(coefficients, frequency, a0, a0_second)))


def normalised_denominator(coefficients, a0=math.inf):
    """D(z) over its leading coefficient."""
    _, denominator = polynomials(coefficients, a0)
    return denominator / denominator[0]


# Range of each corner parameter, in the unit of its name
# The switch and sampling instants count from the clock's rising edge at half its swing, and a sampling instant
# before that edge is negative.
HALF_PERIOD_NS = 0.5e9 * PERIOD
RANGES = {
    "unit_ff": (1.0, 1000.0),
    "a0_db": (20.0, 160.0),
    "a0_second_db": (20.0, 160.0),
    "gbw_mhz": (0.1, 1000.0),
    "ron_kohm": (1e-3, 1000.0),
    "phase_ns": (10.0, HALF_PERIOD_NS),
    "r_side_ohm": (1.0, 1e5),
    "source_ohm": (0.0, 1e5),
    "node_pf": (1.0, 1e4),
    "hold_ratio": (0.9, 1.1),
    "k1_instant_ns": (-50.0, 50.0),
    "k3_instant_ns": (-50.0, 50.0),
    "hold_close_ns": (0.0, 50.0),
    "s2_ns": (HALF_PERIOD_NS, HALF_PERIOD_NS + 50.0),
    "hold_open_ns": (HALF_PERIOD_NS, HALF_PERIOD_NS + 50.0),
}


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters besides the capacitor ratios.

    unit_ff is the unit capacitor, node_pf the anti-aliasing node a side without the K1 branch, phase_ns the shorter
    phase after non-overlap, and hold_ratio the track-and-hold's held over tracked output. a0_second_db is OTA2's
    gain where it differs from OTA1's. The instants after the clock's rising edge are K1's and K3's effective
    sampling instants (k1_instant_ns, k3_instant_ns), each the mean of its two sides with both loops closed, PHI2's
    rise (hold_close_ns), PHI2E's fall (s2_ns) and PHI2's fall (hold_open_ns).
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
    k1_instant_ns: float = None
    k3_instant_ns: float = None
    hold_close_ns: float = None
    s2_ns: float = None
    hold_open_ns: float = None
    a0_second_db: float = None

    def __post_init__(self):
        if self.coefficients is None:
            raise ModelError("parameter coefficients is missing")
        if not isinstance(self.coefficients, Coefficients):
            raise ModelError(f"parameter coefficients is not a set of coefficients: {self.coefficients!r}")
        if self.a0_second_db is None:
            object.__setattr__(self, "a0_second_db", self.a0_db)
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
        for branch in ("k1", "k3"):
            instant = getattr(self, f"{branch}_instant_ns")
            if not instant < self.hold_close_ns:
                raise ModelError(f"PHI2 closes the hold at {self.hold_close_ns:g} ns, before {branch.upper()} samples "
                                 f"at {instant:g} ns")
        if not self.s2_ns <= self.hold_open_ns:
            raise ModelError(f"PHI2E falls at {self.s2_ns:g} ns, after PHI2 at {self.hold_open_ns:g} ns")

    @property
    def a0(self):
        return 10 ** (self.a0_db / 20)

    @property
    def a0_second(self):
        return 10 ** (self.a0_second_db / 20)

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
    continuous output is a zero-order hold of the samples. numerator takes the input at the clock's rising edge.
    instants pairs parts of it with the instants, in s after that edge, at which they take the input instead: a
    part sampled at t adds (exp(j w t) - 1) part(z) to N(z).
    """
    numerator: np.ndarray
    denominator: np.ndarray
    scale: float = 1.0
    input_tau: float = 0.0
    instants: tuple = ()

    def sampled_numerator(self, frequency):
        """N at a frequency, with each part taken at its own instant."""
        z = cmath.exp(2j * math.pi * frequency / FCLK)
        numerator = np.polyval(self.numerator, z)
        for part, instant in self.instants:
            numerator += (cmath.exp(2j * math.pi * frequency * instant) - 1) * np.polyval(part, z)
        return numerator

    def sampled(self, frequency):
        z = cmath.exp(2j * math.pi * frequency / FCLK)
        filtered = 1 / (1 + 2j * math.pi * frequency * self.input_tau)
        return self.scale * filtered * self.sampled_numerator(frequency) / np.polyval(self.denominator, z)

    def continuous(self, frequency):
        angle = math.pi * frequency * PERIOD
        hold = math.sin(angle) / angle if angle else 1.0
        return self.sampled(frequency) * hold

    def dc_gain(self):
        return self.sampled(0.0).real

    def attenuation_db(self, frequency=RIPPLE):
        """Attenuation of the strobe samples at a frequency, fclk/8 unless given, relative to DC."""
        return 20 * math.log10(abs(self.dc_gain()) / abs(self.sampled(frequency)))

    def zero_hz(self):
        """Frequency of the upper zero of the pair.

        Parts sampled at other instants leave no exact zero on the unit circle, and the figure is then the deepest
        point of |N| within 1% of the pair.
        """
        pair = max(abs(cmath.phase(root)) for root in np.roots(self.numerator)) / (2 * math.pi) * FCLK
        if not self.instants:
            return pair
        return deepest(lambda frequency: abs(self.sampled_numerator(frequency)), 0.99 * pair, 1.01 * pair)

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


def strobe_transfer(coefficients, a0=math.inf, s2_delay=0.0):
    """H(z) of the strobe samples from the charges alone: K1 and K3 sampled at the same instant, and the S2 node
    s2_delay later, in s."""
    numerator, denominator = polynomials(coefficients, a0)
    if not s2_delay:
        return Transfer(numerator, denominator)
    *_, returned = numerator_parts(coefficients, integrators(coefficients, a0))
    return Transfer(numerator, denominator, instants=((returned, s2_delay),))


def zero_frequency(coefficients, a0=math.inf, s2_delay=0.0):
    """Frequency in Hz of the upper zero of the pair, with the S2 node sampled s2_delay after K3, in s."""
    return strobe_transfer(coefficients, a0, s2_delay).zero_hz()


def deepest(function, low, high, tolerance=1e-12):
    """The argument of a function's least value between low and high, by golden section, for a function with one
    minimum there."""
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    at_left, at_right = function(left), function(right)
    while high - low > tolerance * abs(high):
        if at_left < at_right:
            high, right, at_right = right, left, at_left
            left = high - ratio * (high - low)
            at_left = function(left)
        else:
            low, left, at_left = left, right, at_right
            right = low + ratio * (high - low)
            at_right = function(right)
    return (low + high) / 2


def settled(parameters):
    """The corner's coefficients with each sampled branch at the charge that it reached, and the integrators'
    charge equations with finite OTA gain and settling."""
    c = parameters.coefficients
    left = residues(parameters)

    # Take the charge that each sampled branch reached
    sampled = dataclasses.replace(c, **{name: getattr(c, name) * (1 - left[name]) for name in ("k1", "k4", "inj1", "k5")})
    return sampled, integrators(sampled, parameters.a0, parameters.a0_second, (left["int1"], left["int2"]))


def input_tau(parameters):
    """Anti-aliasing time constant with the K1 branch on the node."""
    resistance = parameters.r_side_ohm + parameters.source_ohm
    return resistance * (parameters.node_pf * 1e-12 + parameters.coefficients.k1 * parameters.integrating_f()[0])


def transfer(parameters):
    """The corner's H(z): sampled branches and integrators that settle in part, finite OTA gain, input loss,
    hold ratio, K3's S2 path and each branch at its own sampling instant."""
    sampled, terms = settled(parameters)
    numerator, denominator = polynomials(sampled, parameters.a0, parameters.a0_second,
                                         (1 - terms.s1, 1 - terms.s2))

    # Take K1's part at K1's instant, K3's at K3's, and the S2 node's return at PHI2E's fall
    first, third, returned = numerator_parts(sampled, terms)
    instants = ((first, parameters.k1_instant_ns * 1e-9),
                (np.polysub(third, returned), parameters.k3_instant_ns * 1e-9),
                (returned, parameters.s2_ns * 1e-9))
    scale = (1 - input_loss(parameters)) * parameters.hold_ratio
    return Transfer(numerator, denominator, scale, input_tau(parameters), instants)


def s2_delay(parameters):
    """PHI2E's fall after K3's sample, in s."""
    return (parameters.s2_ns - parameters.k3_instant_ns) * 1e-9


# Ripple bench
# The clock's first rising edge, at half its swing, ends the first phi1. The source's sine, its phase and the
# square's edges and period are the deck's.
CLOCK_RISE = 374.5e-9
SINE_HZ = 166.6666667e3
SINE_PHASE_DEG = 30.0
SQUARE_EDGE = 2e-9
SQUARE_WIDTH = 2.998e-6
SQUARE_PERIOD = 6e-6
WINDOW_START = 100e-6
WINDOW_PERIODS = 96
GRID = 0.25e-9


@dataclass(frozen=True)
class RippleCase:
    """A ripple bench case, a side: DC level, sine amplitude, square amplitude and the square's first edge, in V
    and s."""
    name: str
    level: float
    sine: float
    square: float
    edge: float


# The square's edge phase that the model finds worst at slow_cold, in s after phi1 starts, as the deck fixes it
WORST_EDGE = 328.125e-9

RIPPLE_CASES = (RippleCase("sine", 20e-3, 10e-3, 0.0, 374.5e-9),
                RippleCase("strobe_edge", -20e-3, 0.0, 10e-3, 374.5e-9),
                RippleCase("phi2_edge", 20e-3, 0.0, 10e-3, 562e-9),
                RippleCase("worst_edge", 20e-3, 0.0, 10e-3, WORST_EDGE))

# Edge phases of the swept square, evenly over the clock period
SWEEP_PHASES = 16


def ripple_source(case, time):
    """The differential source of a case, as ngspice's sin and pulse sources give it."""
    time = np.asarray(time, dtype=float)
    sine = case.sine * np.sin(2 * math.pi * SINE_HZ * time + math.radians(SINE_PHASE_DEG))

    # Square from -square to +square, rising at the edge
    into = np.mod(time - case.edge, SQUARE_PERIOD)
    rise = np.clip(into / SQUARE_EDGE, 0, 1)
    fall = np.clip((into - SQUARE_EDGE - SQUARE_WIDTH) / SQUARE_EDGE, 0, 1)
    square = np.where(time < case.edge, -case.square, case.square * (2 * (rise - fall) - 1))
    return 2 * (case.level + sine + square)


def first_order(signal, tau, step):
    """A first-order low-pass of a signal on a uniform grid, exact for a signal that is linear between points,
    from rest at its first value."""
    decay = math.exp(-step / tau)
    now = 1 - decay
    ramp = 1 - tau / step * now
    values = np.asarray(signal, dtype=float)
    drive = now * values[:-1] + ramp * np.diff(values)

    # Solve y(n + 1) = d y(n) + u(n) by doubling: each pass adds the share of the points twice as far back
    output = np.concatenate((values[:1], drive))
    shift, share = 1, decay
    while shift < output.size and share > 0:
        output[shift:] += share * output[:-shift]
        shift, share = 2 * shift, share * share
    return output


def held_output(parameters, case, start=WINDOW_START, periods=WINDOW_PERIODS):
    """The held differential output and the source of a ripple case on a uniform grid, from the bench's start
    state.

    The source's DC and ripple are present from t = 0 and both integrators start at zero. K1 and K3 each sample the
    anti-aliasing node at their own effective instant, INT2 takes K3's difference and the S2 node's charge in the
    next phi1, and the hold follows OTA2 from PHI2's rise to its fall. While the hold tracks, OTA2 carries y(k) and
    the feedthrough of the input since K3's sample. The hold follows OTA2 at once: its own lag in phi2 is left
    out, which leaves the notch about 0.6 dB low against a lag of 60 ns at slow_cold.
    """
    c, terms = settled(parameters)
    stop = start + (periods + 1) * PERIOD
    time = np.arange(round(stop / GRID) + 1) * GRID
    source = ripple_source(case, time)
    node = (1 - input_loss(parameters)) * first_order(source, input_tau(parameters), GRID)

    # Grid offsets of the hold's switch instants from each rising clock edge
    per_period = round(PERIOD / GRID)
    first_edge = round(CLOCK_RISE / GRID)
    close, release = (round(getattr(parameters, name) * 1e-9 / GRID) for name in ("hold_close_ns", "hold_open_ns"))
    edges = np.arange(first_edge, time.size - per_period - close, per_period)

    # Sample the node at K1's and K3's instants and at PHI2E's fall
    samples = [np.interp(time[edges] + getattr(parameters, name) * 1e-9, time, node)
               for name in ("k1_instant_ns", "k3_instant_ns", "s2_ns")]

    output = np.zeros_like(time)
    first, second, previous, returned = 0.0, 0.0, node[0], 0.0
    for edge, k1_sample, k3_sample, s2_sample in zip(edges, *samples):
        # INT2 in phi1: K5's sample of INT1, K3's difference and the S2 node's charge
        charge = c.k5 * first + c.k3 * (k3_sample - previous) + returned
        second = (terms.h2 * second + terms.s2 * charge) / terms.g2

        # INT1 in phi2
        first = (terms.h1 * first + terms.s1 * (c.k1 * k1_sample - c.k4 * second)) / terms.g1
        returned = -c.s2_path * (s2_sample - k3_sample)
        previous = k3_sample

        # Hold: track OTA2 in phi2, then keep its value at PHI2's fall
        tracked = second + c.feedthrough * (node[edge + close:edge + release] - k3_sample)
        held = second + c.feedthrough * (node[edge + release] - k3_sample)
        output[edge + close:edge + release] = tracked
        output[edge + release:edge + per_period + close] = parameters.hold_ratio * held
    return time, output, source


def ripple_attenuation_db(parameters, case, start=WINDOW_START, periods=WINDOW_PERIODS):
    """The held output's fclk/8 component against its DC gain, over whole ripple periods of the window."""
    time, output, source = held_output(parameters, case, start, periods)
    cycles = periods // 8
    out_mean, out_tone = measure.tone(time, output, RIPPLE, start, cycles)
    in_mean, in_tone = measure.tone(time, source, RIPPLE, start, cycles)
    if abs(in_mean) < 1e-3 or abs(in_tone) < 1e-3:
        raise ModelError(f"the {case.name} source carries no DC or no ripple")
    gain = abs(out_mean / in_mean)
    return 20 * math.log10(gain / max(abs(out_tone) / abs(in_tone), 1e-12))


def notch_db(parameters):
    """Attenuation at fclk/8 of every ripple case, by name."""
    return {case.name: ripple_attenuation_db(parameters, case) for case in RIPPLE_CASES}


def square_at(phase):
    """The square ripple case with its edges at a phase of the clock period, in s after phi1 starts."""
    return RippleCase(f"edge_{1e9 * phase:g}ns", 20e-3, 0.0, 10e-3, phase)


def sweep(parameters, phases=SWEEP_PHASES):
    """The worst attenuation of the square over edge phases evenly spread over the clock period, and its phase in
    ns after phi1 starts."""
    if phases < 1:
        raise ModelError(f"a sweep needs at least one phase, not {phases}")
    results = []
    for index in range(phases):
        phase_ns = round(index * 2 * HALF_PERIOD_NS / phases, 6)
        results.append((ripple_attenuation_db(parameters, square_at(1e-9 * phase_ns)), phase_ns))
    return min(results)
