"""z-domain model against hand-worked answers"""

import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest

from blellip import measure, model

A0_70DB = 10 ** (70 / 20)


def scaled(part, factor, side="pn"):
    """Ideal capacitances with one branch scaled on the given sides."""
    capacitances = model.ideal_capacitances(53.0)
    for one in side:
        capacitances[model.figure_name(part, one)] *= factor
    return capacitances


def gain_error(a0):
    """First-order DC gain error of finite OTA gain: K6 (K1 + K4 + K_inj1) / (a0 K4 K5)."""
    c = model.Coefficients.ideal()
    return c.k6 * (c.k1 + c.k4 + c.inj1) / (a0 * c.k4 * c.k5)


# Ideal unit counts

def test_ideal_gain_is_five():
    print("ideal unit counts: DC gain")
    assert model.dc_gain(model.Coefficients.ideal()) == pytest.approx(5, abs=1e-12)


def test_ideal_zero_pair():
    # a = 2 - (30/117)(16/7) = 1.41392, so the pair lies at acos(a/2)/(2 pi) = 0.12503 fclk
    print("ideal unit counts: zero pair")
    frequency = model.zero_frequency(model.Coefficients.ideal())
    assert frequency / model.FCLK == pytest.approx(0.125033, abs=1e-6)
    numerator, _ = model.polynomials(model.Coefficients.ideal())
    assert np.abs(np.roots(numerator)) == pytest.approx([1, 1], abs=1e-12)


def test_ideal_denominator():
    print("ideal unit counts: normalised D(z)")
    denominator = model.normalised_denominator(model.Coefficients.ideal())
    assert denominator == pytest.approx([1, -1.8807, 0.8865], abs=1e-4)


def test_ideal_attenuation():
    # The zero pair sits 0.0033% of fclk above fclk/8, which leaves about 105.5 dB there
    print("ideal unit counts: attenuation at fclk/8")
    assert model.attenuation_db(model.Coefficients.ideal()) == pytest.approx(105.54, abs=0.05)


def test_unit_size_cancels():
    print("unit size cancels")
    small = model.Coefficients.from_capacitances(model.ideal_capacitances(1.0))
    large = model.Coefficients.from_capacitances(model.ideal_capacitances(53.0))
    assert small.k1 == pytest.approx(large.k1, rel=1e-12)
    assert model.dc_gain(large) == pytest.approx(5, abs=1e-12)


# Ratio errors

def test_k4_up_one_percent_lowers_gain():
    print("K4 1% larger")
    gain = model.dc_gain(model.Coefficients.from_capacitances(scaled("k4", 1.01)))
    assert gain == pytest.approx(5 / 1.01, rel=1e-9)


def test_k4_down_one_percent_raises_gain():
    print("K4 1% smaller")
    gain = model.dc_gain(model.Coefficients.from_capacitances(scaled("k4", 0.99)))
    assert gain == pytest.approx(5 / 0.99, rel=1e-9)


def test_one_side_counts_half():
    # K1 2% larger on the P side alone is 1% on the differential path
    print("K1 2% larger on one side")
    gain = model.dc_gain(model.Coefficients.from_capacitances(scaled("k1", 1.02, "p")))
    assert gain == pytest.approx(5 * 1.01, rel=1e-9)


def test_k3_moves_the_zero_down():
    # A larger K3 lowers K1 K5 / K3, so a = 2 cos(theta) rises and the pair moves down
    print("K3 1% larger")
    ideal = model.zero_frequency(model.Coefficients.ideal())
    moved = model.zero_frequency(model.Coefficients.from_capacitances(scaled("k3", 1.01)))
    a = 2 - (30 / 117) * (16 / 7) / 1.01
    assert moved == pytest.approx(math.acos(a / 2) / (2 * math.pi) * model.FCLK, rel=1e-9)
    assert moved < ideal


# Finite OTA gain

def test_finite_gain_lowers_gain():
    print("A0 of 70 dB")
    gain = model.dc_gain(model.Coefficients.ideal(), A0_70DB)
    assert 5 - gain == pytest.approx(5 * gain_error(A0_70DB), rel=0.01)


def test_half_gain_doubles_error():
    print("A0 halved")
    full = model.dc_gain(model.Coefficients.ideal(), A0_70DB)
    half = model.dc_gain(model.Coefficients.ideal(), A0_70DB / 2)
    assert half < full < 5
    assert (5 - half) / (5 - full) == pytest.approx(2, rel=0.01)
    assert 5 - half == pytest.approx(5 * gain_error(A0_70DB / 2), rel=0.01)


def test_infinite_gain_is_ideal():
    print("A0 infinite")
    assert model.dc_gain(model.Coefficients.ideal(), math.inf) == pytest.approx(5, abs=1e-12)


# Bad input

def test_missing_coefficient_fails():
    print("missing k4n_ff")
    capacitances = model.ideal_capacitances()
    del capacitances["k4n_ff"]
    with pytest.raises(model.ModelError, match="k4n_ff is missing"):
        model.Coefficients.from_capacitances(capacitances)


@pytest.mark.parametrize("value", ["3x1", None, float("nan"), float("inf"), -318.0, 0.0])
def test_garbled_coefficient_fails(value):
    print(f"garbled ca_p_ff: {value!r}")
    capacitances = model.ideal_capacitances()
    capacitances["ca_p_ff"] = value
    with pytest.raises(model.ModelError, match="ca_p_ff"):
        model.Coefficients.from_capacitances(capacitances)


@pytest.mark.parametrize("value", ["high", 0.5, float("nan"), -3000])
def test_garbled_gain_fails(value):
    print(f"garbled A0: {value!r}")
    with pytest.raises(model.ModelError, match="OTA gain"):
        model.dc_gain(model.Coefficients.ideal(), value)


def test_dc_gain_error_follows_ota1():
    # D(1) = K4 K5 + (K1 + K4 + K_inj1)/a0_1 (K6 (1 + 1/a0_2) + K5/a0_2), so OTA2 acts only to second order
    print("A0 halved in one OTA at a time")
    c = model.Coefficients.ideal()
    both = model.dc_gain(c, A0_70DB)
    first = model.dc_gain(c, A0_70DB / 2, A0_70DB)
    second = model.dc_gain(c, A0_70DB, A0_70DB / 2)
    assert (5 - first) / (5 - both) == pytest.approx(2, rel=0.01)
    assert (5 - second) / (5 - both) == pytest.approx(1, abs=0.01)


# Corner model

# Design values at tt: 53 fF units, 805 ohm a side, C_d of 100 pF and 2 pF of common mode a side
# Switch instants after the clock's rising edge as the clock generator gives them at tt, and K1's and K3's
# sampling instants as the skew bench gives them there
DESIGN = {"unit_ff": 53.0, "a0_db": 78.0, "gbw_mhz": 15.0, "ron_kohm": 1.0, "phase_ns": 365.0, "r_side_ohm": 805.0,
          "source_ohm": 500.0, "node_pf": 202.4, "hold_ratio": 1.0, "k1_instant_ns": -2.5, "k3_instant_ns": -5.1,
          "hold_close_ns": 10.5, "s2_ns": 375.6, "hold_open_ns": 378.5}


def corner(**changes):
    values = {"coefficients": model.Coefficients.ideal(), **DESIGN, **changes}
    return model.Parameters(**values)


def settling_only(**changes):
    """Ideal ratios, OTA gain near infinite, switches of 1 ohm, no input loss or hold error, and both branches
    sampled at PHI1E's fall: settling alone."""
    values = {"a0_db": 160.0, "ron_kohm": 1e-3, "node_pf": 1e4, "r_side_ohm": 1.0, "source_ohm": 0.0,
              "k1_instant_ns": 0.6, "k3_instant_ns": 0.6, **changes}
    return corner(**values)


def test_ideal_transfer_figures():
    # Target D(z) maps f0 = 16.6 kHz and Q = 0.65; the hold's sinc costs 0.002 dB at 15 kHz
    print("ideal unit counts: -3 dB frequency, peaking and step")
    ideal = model.ideal_transfer()
    assert ideal.f3db_hz() == pytest.approx(15.1e3, abs=100)
    assert ideal.peaking_db() == 0.0
    step = ideal.step(400)
    assert step[-1] == pytest.approx(ideal.dc_gain(), rel=1e-9)
    assert 100 * (step.max() / step[-1] - 1) == pytest.approx(2.3, abs=0.1)


def test_step_starts_with_k3():
    # The first strobe sample after the step holds only K3's path: s2 K3 / g2 = (7/125) / (1 + 16/125)
    print("first step sample")
    assert model.ideal_transfer().step(3)[0] == pytest.approx((7 / 125) / (1 + 16 / 125), rel=1e-9)


def test_design_gain_and_band():
    print("design values at tt")
    transfer = model.transfer(corner())
    assert transfer.dc_gain() == pytest.approx(4.98, abs=0.01)
    assert 14.25e3 < transfer.f3db_hz() < 15.75e3
    assert transfer.peaking_db() < 0.1


def test_halved_a0_doubles_gain_error():
    # Gain error K6 (K1 + K4 + K_inj1) / (a0 K4 K5), from the charge equations at z = 1
    print("corner model: A0 of 70 dB and 64 dB")
    full = model.transfer(settling_only(a0_db=70.0))
    half = model.transfer(settling_only(a0_db=70.0 - 20 * math.log10(2)))
    assert 5 - full.dc_gain() == pytest.approx(5 * gain_error(A0_70DB), rel=0.01)
    assert 5 - half.dc_gain() == pytest.approx(5 * gain_error(A0_70DB / 2), rel=0.01)


def test_halved_a0_raises_f3db():
    # Leaky integrators raise f0 by 1.84/a0 and lower Q by 1.46/a0 (continuous-time estimate from D(z) at
    # z = 1 + sT), and f3db/f0 rises 1.16 times as fast as Q near 0.65, so f3db rises by 0.145/a0 of itself.
    # The discrete transfer gives 0.105/a0; the test holds the shift within 40% of the estimate.
    print("corner model: f3db against A0")
    reference = model.transfer(settling_only()).f3db_hz()
    shifts = []
    for a0 in (A0_70DB, A0_70DB / 2):
        shift = model.transfer(settling_only(a0_db=20 * math.log10(a0))).f3db_hz() / reference - 1
        assert shift * a0 == pytest.approx(0.145, rel=0.4)
        shifts.append(shift)
    assert shifts[1] / shifts[0] == pytest.approx(2, rel=0.03)


def integrator_residues(gbw_mhz, phase_ns=DESIGN["phase_ns"]):
    """exp(-t/tau) of each integrator with tau = 1/(2 pi beta GBW): beta = 117/154 and 141/165."""
    betas = (117 / 154, 141 / (141 + 16 + 7 + 1))
    return [math.exp(-phase_ns * 1e-9 * 2 * math.pi * beta * gbw_mhz * 1e6) for beta in betas]


def test_integrator_residue_is_a_ratio_error():
    # INT1 that settles to 1 - r of its step integrates (1 - r) K1 x - (1 - r) K4 y
    print("corner model: INT1 residue against scaled K1, K4 and injection")
    gbw = 8 / (2 * math.pi * 117 / 154 * DESIGN["phase_ns"] * 1e-3)
    parameters = settling_only(gbw_mhz=gbw)
    first, second = model.residues(parameters)["int1"], model.residues(parameters)["int2"]
    # The 1 ohm switches add 3 ps to each time constant
    assert [first, second] == pytest.approx(integrator_residues(gbw), rel=0.01)
    c = model.Coefficients.ideal()
    scaled = model.Coefficients(k1=c.k1 * (1 - first), k3=c.k3, k4=c.k4 * (1 - first), k5=c.k5, k6=c.k6,
                                inj1=c.inj1 * (1 - first), inj2=c.inj2)
    alone = model.Transfer(*model.polynomials(scaled, residues=(0.0, second)))
    assert model.transfer(parameters).f3db_hz() == pytest.approx(alone.f3db_hz(), rel=1e-6)


def test_doubled_tau_lowers_f3db():
    # With residues r1 and r2, f0 scales by sqrt((1 - r1)(1 - r2)) and Q by sqrt((1 - r1)/(1 - r2)), so
    # f3db moves by -(r1 + r2)/2 - 1.16 (r1 - r2)/2 = -1.08 r1 + 0.08 r2 of itself, to first order. The DC gain
    # does not move, because an integrator at rest has nothing left to settle.
    print("corner model: tau doubled")
    reference = model.transfer(settling_only(gbw_mhz=1000.0))
    gbw = 8 / (2 * math.pi * 117 / 154 * DESIGN["phase_ns"] * 1e-3)
    for factor in (1, 2):
        transfer = model.transfer(settling_only(gbw_mhz=gbw / factor))
        first, second = integrator_residues(gbw / factor)
        expected = -1.08 * first + 0.08 * second
        print(f"  tau x{factor}: residues {first:.2e} and {second:.2e}, f3db moves {expected:+.3%} by hand")
        assert transfer.f3db_hz() / reference.f3db_hz() - 1 == pytest.approx(expected, rel=0.05)
        assert transfer.dc_gain() == pytest.approx(reference.dc_gain(), rel=1e-9)


def test_doubled_switch_tau_lowers_gain():
    # K1 (30 units) charges through 2 Ron; K4 (6 units) five times faster. At 2 Ron C_K1 = t/4 the gain is
    # 5 (1 - e^-4)/(1 - e^-20); doubled, 5 (1 - e^-2)/(1 - e^-10).
    print("corner model: switch time constant doubled")
    ron = DESIGN["phase_ns"] * 1e-9 / 4 / (2 * 30 * DESIGN["unit_ff"] * 1e-15) / 1e3
    for factor, expected in ((1, 5 * (1 - math.exp(-4)) / (1 - math.exp(-20))), (2, 5 * (1 - math.exp(-2)) / (1 - math.exp(-10)))):
        parameters = settling_only(ron_kohm=ron * factor, gbw_mhz=1000.0)
        assert model.transfer(parameters).dc_gain() == pytest.approx(expected, rel=2e-5)


def test_design_input_loss():
    # A side: C_K1 = 30 x 53 fF = 1.59 pF against 202.4 pF, so the kick is s = 0.779%. tau = 1305 ohm x 204.0 pF
    # = 266.2 ns in phi1 (365 ns) and 264.1 ns for the 385 ns after it: e^-1.371 = 0.2538 and e^-1.458 = 0.2328.
    # L = s E1 / (1 - (1 - s) E1 E2) = 0.001977 / 0.9414 = 0.210%.
    print("input loss of the design values")
    assert 100 * model.input_loss(corner()) == pytest.approx(0.210, abs=0.002)


def test_review_input_loss():
    # The design review's case: a 0.55% kick that recovers with tau = 267 ns in a 355 ns phase leaves 0.155%
    print("input loss of the design review's case")
    branch_pf = 30 * 37e-3
    node_pf = branch_pf / 0.0055 - branch_pf
    resistance = 267e-9 / ((node_pf + branch_pf) * 1e-12)
    parameters = corner(unit_ff=37.0, node_pf=node_pf, r_side_ohm=resistance - 500, phase_ns=355.0)
    assert 100 * model.input_loss(parameters) == pytest.approx(0.155, abs=0.003)


def test_input_loss_against_time_steps():
    # Integrate the node and the K1 branch over 30 periods in 0.05 ns steps and read the branch at the end of phi1
    print("input loss against a time-step run of the node")
    parameters = corner()
    resistance = parameters.r_side_ohm + parameters.source_ohm
    node, branch = parameters.node_pf * 1e-12, 30 * parameters.unit_ff * 1e-15
    step, sample = 0.05e-9, parameters.phase_ns * 1e-9
    voltage, sampled = 1.0, 0.0
    for _ in range(30):
        voltage = voltage * node / (node + branch)
        for _ in range(round(sample / step)):
            voltage += (1 - voltage) / (resistance * (node + branch)) * step
        sampled = voltage
        for _ in range(round((model.PERIOD - sample) / step)):
            voltage += (1 - voltage) / (resistance * node) * step
    assert model.input_loss(parameters) == pytest.approx(1 - sampled, rel=1e-3)


def test_loss_and_hold_scale_the_gain():
    print("input loss and hold ratio on the DC gain")
    plain = model.transfer(settling_only())
    loaded = model.transfer(settling_only(node_pf=202.4, r_side_ohm=805.0, source_ohm=500.0, hold_ratio=1.0015))
    loss = model.input_loss(settling_only(node_pf=202.4, r_side_ohm=805.0, source_ohm=500.0))
    assert loaded.dc_gain() == pytest.approx(plain.dc_gain() * (1 - loss) * 1.0015, rel=1e-9)


def test_fewer_k6_units_peak():
    # K6 of 12 units and C_B of 129: K6 falls from 0.128 to 0.093, so Q rises from 0.65 to about 0.87, which
    # peaks by about 0.5 dB and puts f3db near 19 kHz
    print("K6 of 12 units")
    capacitances = model.ideal_capacitances(53.0)
    for side in "pn":
        capacitances[model.figure_name("k6", side)] = 12 * 53.0
        capacitances[model.figure_name("cb", side)] = 129 * 53.0
    transfer = model.transfer(corner(coefficients=model.Coefficients.from_capacitances(capacitances)))
    assert transfer.peaking_db() == pytest.approx(0.5, abs=0.1)
    assert transfer.f3db_hz() > 18e3


# Bad parameters

def test_missing_parameter_fails():
    print("missing ron_kohm")
    values = {"coefficients": model.Coefficients.ideal(), **DESIGN}
    del values["ron_kohm"]
    with pytest.raises(model.ModelError, match="ron_kohm is missing"):
        model.Parameters(**values)


def test_missing_coefficients_fail():
    print("missing coefficients")
    with pytest.raises(model.ModelError, match="coefficients is missing"):
        model.Parameters(**DESIGN)


@pytest.mark.parametrize("name, value", [("gbw_mhz", "15"), ("a0_db", None), ("phase_ns", float("nan")),
                                         ("node_pf", float("inf")), ("ron_kohm", -1.0), ("hold_ratio", 1.5),
                                         ("phase_ns", 500.0), ("unit_ff", True), ("a0_db", "7x0")])
def test_garbled_parameter_fails(name, value):
    print(f"garbled {name}: {value!r}")
    with pytest.raises(model.ModelError, match=name):
        corner(**{name: value})


def test_wrong_coefficients_fail():
    print("coefficients given as a dictionary")
    with pytest.raises(model.ModelError, match="coefficients"):
        corner(coefficients=model.ideal_capacitances())


@pytest.mark.parametrize("residues", [(0.0, 1.0), (-0.1, 0.0), ("a", 0.0), (0.1,)])
def test_garbled_residues_fail(residues):
    print(f"garbled residues: {residues!r}")
    with pytest.raises(model.ModelError, match="residue"):
        model.polynomials(model.Coefficients.ideal(), residues=residues)


# Hold

def test_hold_sinc():
    # A hold over one period scales a tone at fclk/4 by sin(pi/4)/(pi/4) = 2 sqrt(2)/pi and one at fclk/8 by
    # sin(pi/8)/(pi/8) = 0.9745
    print("hold's sinc at fclk/4 and fclk/8")
    ideal = model.ideal_transfer()
    for frequency, expected in ((model.FCLK / 4, 2 * math.sqrt(2) / math.pi), (model.RIPPLE, 0.974495)):
        assert abs(ideal.continuous(frequency) / ideal.sampled(frequency)) == pytest.approx(expected, rel=1e-6)


# K3's phi2 charges

def k3_charges(period=7 * 53.0, phi2=0.0, sides="pn"):
    """Ideal charges of 53 fF units with K3's period and phi2 figures set on the given sides."""
    charges = model.ideal_charges(53.0)
    for side in sides:
        charges[model.k3_figure_name("period", side)] = period
        charges[model.k3_figure_name("phi2", side)] = phi2
    return charges


def test_ideal_charges_have_no_phi2_terms():
    print("ideal charges: no S2 path, no feedthrough")
    coefficients = model.Coefficients.from_charges(model.ideal_charges(53.0))
    assert coefficients == model.Coefficients.ideal()
    assert coefficients.s2_path == 0.0 and coefficients.feedthrough == 0.0


def test_k3_terms_from_charges():
    # K3 of 7 units over C_B: 1% less per period leaves 0.07 of a unit over C_B to the S2 path, and 10.6 fF of
    # feedthrough a side is 0.2 of a unit over C_B
    print("K3 1% short per period, 10.6 fF of feedthrough")
    coefficients = model.Coefficients.from_charges(k3_charges(0.99 * 7 * 53.0, 10.6))
    assert model.UNITS["k3"] == 7
    assert coefficients.k3 == pytest.approx(7 / model.UNITS["cb"], rel=1e-12)
    assert coefficients.s2_path == pytest.approx(0.07 / model.UNITS["cb"], rel=1e-9)
    assert coefficients.feedthrough == pytest.approx(0.2 / model.UNITS["cb"], rel=1e-9)


def test_one_side_feedthrough_counts_half():
    print("feedthrough on one side only")
    charges = k3_charges(7 * 53.0, 10.6, sides="p")
    assert model.Coefficients.from_charges(charges).feedthrough == pytest.approx(0.1 / model.UNITS["cb"], rel=1e-9)


def test_negative_terms_are_kept():
    # A period charge above the phi1 figure and feedthrough against K3 are both possible on a drawn core
    print("K3 2% long per period, feedthrough of -5.3 fF")
    coefficients = model.Coefficients.from_charges(k3_charges(1.02 * 7 * 53.0, -5.3))
    assert coefficients.s2_path == pytest.approx(-0.14 / model.UNITS["cb"], rel=1e-9)
    assert coefficients.feedthrough == pytest.approx(-0.1 / model.UNITS["cb"], rel=1e-9)


def test_missing_k3_term_fails():
    print("missing k3n_phi2_ff")
    charges = k3_charges()
    del charges["k3n_phi2_ff"]
    with pytest.raises(model.ModelError, match="k3n_phi2_ff is missing"):
        model.Coefficients.from_charges(charges)


@pytest.mark.parametrize("name, value", [("k3p_phi2_ff", "1x5"), ("k3p_phi2_ff", float("nan")),
                                         ("k3n_phi2_ff", None), ("k3p_period_ff", -371.0), ("k3n_period_ff", 0.0),
                                         ("k3n_period_ff", float("inf"))])
def test_garbled_k3_term_fails(name, value):
    print(f"garbled {name}: {value!r}")
    charges = k3_charges()
    charges[name] = value
    with pytest.raises(model.ModelError, match=name):
        model.Coefficients.from_charges(charges)


def test_s2_path_in_the_numerator():
    # N(z) = e1 K1 K5 z + e3 (K3 (z - 1)^2 - S (w - 1)(z - 1)), with e1 and e3 the phases of K1's and K3's instants
    # and w = exp(j w (t_S2 - t3)), at fclk/8 with ideal integrators and a period charge 1.65% short
    print("S2 path at fclk/8, counted from K3's instant")
    coefficients = model.Coefficients.from_charges(k3_charges(0.9835 * 7 * 53.0))
    parameters = settling_only(coefficients=coefficients, k1_instant_ns=-11.6, k3_instant_ns=-6.4)
    transfer = model.transfer(parameters)
    z = cmath.exp(1j * math.pi / 4)
    first, third = (cmath.exp(2j * math.pi * model.RIPPLE * instant * 1e-9) for instant in (-11.6, -6.4))
    w = cmath.exp(2j * math.pi * model.RIPPLE * (375.6 + 6.4) * 1e-9)
    c = coefficients
    numerator = first * c.k1 * c.k5 * z + third * (c.k3 * (z - 1) ** 2 - c.s2_path * (w - 1) * (z - 1))
    denominator = ((1 + c.k6) * z - 1) * (z - 1) + c.k4 * c.k5 * z
    expected = numerator / denominator / (1 + 2j * math.pi * model.RIPPLE * model.input_tau(parameters))
    assert transfer.sampled(model.RIPPLE) == pytest.approx(expected, rel=1e-5)


# Parameters of the held output

def test_second_gain_defaults_to_the_first():
    print("OTA2's gain unless given")
    assert corner().a0_second_db == DESIGN["a0_db"]
    assert corner(a0_second_db=66.0).a0_second == pytest.approx(10 ** (66 / 20))


@pytest.mark.parametrize("changes, match", [({"hold_close_ns": 0.5, "k1_instant_ns": 0.6, "k3_instant_ns": 0.2},
                                             "before K1 samples at 0.6 ns"),
                                            ({"k3_instant_ns": 12.0}, "before K3 samples at 12 ns"),
                                            ({"s2_ns": 379.0}, "after PHI2"),
                                            ({"k1_instant_ns": None}, "k1_instant_ns is missing"),
                                            ({"k3_instant_ns": None}, "k3_instant_ns is missing"),
                                            ({"k3_instant_ns": float("nan")}, "k3_instant_ns is nan"),
                                            ({"k1_instant_ns": "-2.5"}, "k1_instant_ns is not a number"),
                                            ({"k1_instant_ns": -60.0}, "k1_instant_ns = -60 lies outside"),
                                            ({"hold_open_ns": 200.0}, "hold_open_ns")])
def test_switch_instants_out_of_order_fail(changes, match):
    print(f"switch instants {changes}")
    with pytest.raises(model.ModelError, match=match):
        corner(**changes)


# Ripple source and anti-aliasing filter

def test_ripple_source_follows_the_deck():
    # Square of +-10 mV a side: -20 mV differential before its first edge, 0 halfway up the 2 ns edge, +20 mV
    # from 2 ns on, and down again 2.998 us later. The sine starts at 30 degrees, so at half its amplitude.
    print("ripple sources at chosen instants")
    square = model.RippleCase("square", -20e-3, 0.0, 10e-3, 562e-9)
    times = np.array([0.0, 561e-9, 563e-9, 565e-9, 3.0e-6, 3.563e-6, 3.5651e-6, 6.563e-6])
    expected = -0.04 + np.array([-0.02, -0.02, 0.0, 0.02, 0.02, 0.0, -0.02, 0.0])
    assert model.ripple_source(square, times) == pytest.approx(expected, abs=1e-9)
    sine = model.RippleCase("sine", 20e-3, 10e-3, 0.0, 374.5e-9)
    # A quarter of the ripple period later it stands at cos(30 degrees)
    expected = [0.04 + 0.01, 0.04 + 0.02 * math.cos(math.pi / 6)]
    assert model.ripple_source(sine, [0.0, 1.5e-6]) == pytest.approx(expected, abs=1e-9)


def test_first_order_step_and_ramp():
    # From rest, a step gives 1 - exp(-t/tau) and a ramp t - tau (1 - exp(-t/tau)), exactly on the grid
    print("first-order low-pass of a step and a ramp")
    step, tau = 0.25e-9, 266e-9
    time = np.arange(4001) * step
    ones = model.first_order(np.where(time > 0, 1.0, 0.0), tau, step)
    # The step rises over the first grid step, which delays it by half a step
    assert ones[4000] == pytest.approx(1 - math.exp(-(1e-6 - step / 2) / tau), rel=1e-6)
    ramp = model.first_order(time / 1e-6, tau, step)
    assert ramp == pytest.approx((time - tau * (1 - np.exp(-time / tau))) / 1e-6, abs=1e-12)


def deck_value(expression, case, names):
    """A deck's .param expression for one ripple case: nested 'ripple_case == N ? A : B' terms, names and numbers."""
    expression = expression.strip()
    if expression.startswith("(") and expression.endswith(")"):
        expression = expression[1:-1].strip()
    match = re.fullmatch(r"ripple_case == (\d) \? (\S+) : (.+)", expression)
    if match:
        chosen, when, otherwise = match.groups()
        return deck_value(when if case == int(chosen) else otherwise, case, names)
    return names[expression] if expression in names else spice_number(expression)


def test_ripple_cases_match_the_deck():
    print("ripple cases against benches/ripple.sp and the fixture's clock")
    text = (Path(__file__).resolve().parent.parent / "benches" / "ripple.sp").read_text()
    worst = re.search(r"(?m)^\.param worst_edge=(\S+)$", text)
    assert worst, "no .param worst_edge in the deck"
    assert spice_number(worst.group(1)) == pytest.approx(model.WORST_EDGE, abs=1e-15)
    assert re.search(r"(?m)^\.param ripple_case=1$", text)
    names = {"worst_edge": spice_number(worst.group(1))}
    expressions = {}
    for name in ("level", "sine", "square", "edge"):
        match = re.search(rf"(?m)^\.param {name}={{(.+)}}$", text)
        assert match, f"no .param {name} in the deck"
        expressions[name] = match.group(1)
    assert len(model.RIPPLE_CASES) == 4
    for index, case in enumerate(model.RIPPLE_CASES):
        for name, expression in expressions.items():
            assert getattr(case, name) == pytest.approx(deck_value(expression, index, names), abs=1e-15), (case.name, name)
    assert model.RIPPLE_CASES[3].edge == model.WORST_EDGE
    assert "sin(0 {sine} 166.6666667k 0 0 30)" in text
    assert "pulse({-square} {square} {edge} 2n 2n 2.998u 6u)" in text
    fixture = (Path(__file__).resolve().parent.parent / "benches" / "fixture.spice").read_text()
    assert "vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)" in fixture
    assert model.CLOCK_RISE == pytest.approx(374.5e-9)


def test_deck_value_reads_nested_cases():
    print("nested case expressions")
    expression = "ripple_case == 2 ? 562n : (ripple_case == 3 ? worst_edge : 374.5n)"
    values = [deck_value(expression, case, {"worst_edge": 1e-7}) for case in range(4)]
    assert values == pytest.approx([374.5e-9, 374.5e-9, 562e-9, 1e-7], abs=1e-18)


def spice_number(word):
    scale = {"m": 1e-3, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


# Held output in the time domain

def settled_corner(**changes):
    """Ideal integrators and sampling, with an anti-aliasing pole of 2.6 ps, no input loss, and both branches
    sampled at PHI1E's fall unless given."""
    values = {"a0_db": 160.0, "gbw_mhz": 1000.0, "ron_kohm": 1e-3, "node_pf": 1.0, "r_side_ohm": 1.0,
              "source_ohm": 0.0, "k1_instant_ns": 0.6, "k3_instant_ns": 0.6, **changes}
    return corner(**values)


def tone_gain(parameters, case, start):
    time, output, source = model.held_output(parameters, case, start)
    _, out_tone = measure.tone(time, output, model.SINE_HZ, start, 12)
    _, in_tone = measure.tone(time, source, model.SINE_HZ, start, 12)
    return abs(out_tone) / abs(in_tone)


def test_held_output_of_a_sine_is_the_transfer():
    # Without feedthrough, the held output of a sine is the hold of the strobe samples, so its tone is the
    # frequency response, S2 path included. 300 us leaves the start a factor exp(-24) down.
    print("held output of a sine at fclk/8 against the frequency response")
    sine = model.RippleCase("sine", 0.0, 10e-3, 0.0, 374.5e-9)
    for period in (7 * 53.0, 0.9835 * 7 * 53.0):
        parameters = corner(coefficients=model.Coefficients.from_charges(k3_charges(period)))
        expected = abs(model.transfer(parameters).continuous(model.SINE_HZ))
        assert tone_gain(parameters, sine, 300e-6) == pytest.approx(expected, rel=1e-5)


def test_feedthrough_of_a_square_in_mid_phi2():
    # With the zero pair exactly at fclk/8 the samples carry no fclk/8, and the output's tone is the feedthrough
    # F (x - x(sample)) alone: a pulse of F times the 40 mV step from the edge's middle (563 ns) to the next
    # PHI2 rise (1135 ns), alternating every 3 us. Its fundamental over the square's is 2 F sin(pi d / 6 us). The
    # trapezoidal sum places the hold's step half a grid step early.
    print("feedthrough of a square with its edges in mid-phi2")
    units = model.UNITS
    k3 = units["k1"] / units["ca"] * units["k5"] / (2 - math.sqrt(2)) * 53.0
    charges = k3_charges(k3, 0.002 * units["cb"] * 53.0)
    for side in "pn":
        charges[model.figure_name("k3", side)] = k3
    parameters = settled_corner(coefficients=model.Coefficients.from_charges(charges))
    assert model.zero_frequency(parameters.coefficients) == pytest.approx(model.RIPPLE, rel=1e-9)
    square = model.RippleCase("square", 0.0, 0.0, 10e-3, 562e-9)
    length = (model.CLOCK_RISE + model.PERIOD + 10.5e-9 - model.GRID / 2) - 563e-9
    assert tone_gain(parameters, square, 300e-6) == pytest.approx(2 * 0.002 * math.sin(math.pi * length / 6e-6),
                                                                  rel=2e-5)


def test_window_starts_from_the_bench_state():
    # 40 mV of DC from t = 0 into integrators at zero leaves about 90 uV of the step at 100 us, which puts about
    # -98 dB of the DC output into the fclk/8 bin
    print("start-up residue in the window")
    parameters = settled_corner()
    dc = model.RippleCase("dc", 20e-3, 0.0, 0.0, 374.5e-9)
    time, output, _ = model.held_output(parameters, dc)
    mean, tone = measure.tone(time, output, model.RIPPLE, model.WINDOW_START, 12)
    assert mean == pytest.approx(0.2, rel=1e-3)
    assert 1e6 * abs(np.interp(model.WINDOW_START, time, output) - 0.2) == pytest.approx(90, rel=0.3)
    assert 20 * math.log10(abs(tone) / mean) == pytest.approx(-98, abs=3)


def test_notch_of_every_case():
    print("notch of the four ripple cases at the design values")
    notches = model.notch_db(corner())
    assert list(notches) == ["sine", "strobe_edge", "phi2_edge", "worst_edge"]
    assert all(70 < value < 110 for value in notches.values())


def test_feedthrough_lowers_the_notch():
    # 15 fF a side over 6.6 pF of C_B is what the first drawn core passed to its held output
    print("feedthrough of 15 fF a side")
    plain = model.notch_db(corner())
    charges = k3_charges(7 * 53.0, 15.0)
    fed = model.notch_db(corner(coefficients=model.Coefficients.from_charges(charges)))
    assert all(fed[name] < plain[name] - 3 for name in ("strobe_edge", "phi2_edge"))


def test_feedthrough_of_a_step_in_mid_phi2():
    # A phi2 charge of 1% of C_B a side per volt is F = 0.01. The input steps from 0 to +40 mV differential at
    # 562 ns, in mid-phi2 of the first period, after K3's sample at 375.1 ns and with the integrators at rest. The
    # tracked output is F (x - x(K3's sample)): 0 before the step and +0.4 mV after it, the same sign as the
    # input's. PHI2's fall at 753 ns keeps it, times the hold ratio of 1.01, until PHI2 rises at 1135 ns.
    print("feedthrough of one step in mid-phi2: sign and size")
    charges = k3_charges(7 * 53.0, 0.01 * model.UNITS["cb"] * 53.0)
    parameters = settled_corner(coefficients=model.Coefficients.from_charges(charges), hold_ratio=1.01)
    step = model.RippleCase("step", 10e-3, 0.0, 10e-3, 561e-9)
    time, output, source = model.held_output(parameters, step, start=0.0, periods=2)
    assert source[(time > 0) & (time < 560e-9)] == pytest.approx(0.0, abs=1e-15)
    assert source[(time > 564e-9) & (time < 3e-6)] == pytest.approx(0.04, abs=1e-15)
    before = (time > 390e-9) & (time < 560e-9)
    tracked = (time > 566e-9) & (time < 752e-9)
    held = (time > 754e-9) & (time < 1134e-9)
    assert output[before] == pytest.approx(0.0, abs=1e-12)
    assert output[tracked] == pytest.approx(0.01 * 0.04, rel=1e-6)
    assert output[held] == pytest.approx(1.01 * 0.01 * 0.04, rel=1e-6)


def zero_on_the_ripple():
    """Charges of 53 fF units with K3 such that the zero pair sits exactly on fclk/8."""
    units = model.UNITS
    k3 = units["k1"] / units["ca"] * units["k5"] / (2 - math.sqrt(2)) * 53.0
    charges = k3_charges(k3)
    for side in "pn":
        charges[model.figure_name("k3", side)] = k3
    return model.Coefficients.from_charges(charges)


def skewed_notch(c, first, third):
    """H of the strobe samples at fclk/8 by hand, with the zero on fclk/8 and ideal integrators: N = K1 K5 z (e1 - e3)
    with e = exp(j w t) of each branch's instant, D = ((1 + K6) z - 1)(z - 1) + K4 K5 z, and the DC gain K1/K4."""
    z = cmath.exp(1j * math.pi / 4)
    e1, e3 = (cmath.exp(2j * math.pi * model.RIPPLE * instant * 1e-9) for instant in (first, third))
    numerator = c.k1 * c.k5 * z * (e1 - e3)
    denominator = ((1 + c.k6) * z - 1) * (z - 1) + c.k4 * c.k5 * z
    return numerator / denominator, 20 * math.log10((c.k1 / c.k4) / abs(numerator / denominator))


@pytest.mark.parametrize("first, third", [(-11.6, -6.4), (-6.4, -11.6), (-9.0, -6.4), (-4.7, -1.0)])
def test_skew_sets_the_strobe_notch(first, third):
    # K1 at -11.6 ns and K3 at -6.4 ns: w (t1 - t3) = 5.445 mrad, so |e1 - e3| = 5.445e-3. With |D| = 0.6233 and
    # K1 K5 = (30/117)(16/125), the notch is 20 log(5 x 0.6233 / (0.03282 x 5.445e-3)) = 84.83 dB, and half the skew
    # would give 90.85 dB. Swapping the two instants flips the sign of H.
    print(f"K1 at {first} ns, K3 at {third} ns: strobe notch by hand")
    c = zero_on_the_ripple()
    parameters = settled_corner(coefficients=c, k1_instant_ns=first, k3_instant_ns=third)
    transfer = model.transfer(parameters)
    expected, notch = skewed_notch(c, first, third)
    assert transfer.sampled(model.RIPPLE) == pytest.approx(expected, rel=1e-4)
    assert transfer.attenuation_db() == pytest.approx(notch, abs=0.01)
    if abs(first - third) == pytest.approx(5.2):
        assert transfer.attenuation_db() == pytest.approx(84.83, abs=0.01)


def test_skew_sets_the_held_notch_of_a_sine():
    # The held output of a sine is the hold of the strobe samples, so its tone is |H| sin(pi/8)/(pi/8) with H by hand
    print("held output of a sine with K1 5.2 ns ahead of K3")
    c = zero_on_the_ripple()
    sine = model.RippleCase("sine", 0.0, 10e-3, 0.0, 374.5e-9)
    expected, _ = skewed_notch(c, -11.6, -6.4)
    parameters = settled_corner(coefficients=c, k1_instant_ns=-11.6, k3_instant_ns=-6.4)
    sinc = math.sin(math.pi / 8) / (math.pi / 8)
    assert tone_gain(parameters, sine, 300e-6) == pytest.approx(abs(expected) * sinc, rel=1e-3)


def test_each_branch_takes_its_own_sample():
    # The input steps by A = 40 mV at 365.5 ns, between K1's instant (362.9 ns) and K3's (368.1 ns). K3 takes the
    # step in period 0 and K1 only in period 1, so y(0) = K3 A / (1 + K6) and
    # y(1) = (y(0) - K5 K4 y(0) + K5 K1 x1(0)) / (1 + K6) with x1(0) = 0.
    print("a step between K1's and K3's instants")
    c = model.Coefficients.ideal()
    parameters = settled_corner(k1_instant_ns=-11.6, k3_instant_ns=-6.4)
    step = model.RippleCase("step", 10e-3, 0.0, 10e-3, 364.5e-9)
    time, output, _ = model.held_output(parameters, step, start=0.0, periods=3)
    first = c.k3 * 0.04 / (1 + c.k6)
    second = first * (1 - c.k4 * c.k5) / (1 + c.k6)
    assert np.interp(model.CLOCK_RISE + 200e-9, time, output) == pytest.approx(first, rel=1e-6)
    assert np.interp(model.CLOCK_RISE + model.PERIOD + 200e-9, time, output) == pytest.approx(second, rel=1e-6)


# Zero with the S2 path

def s2_coefficients(short=0.015):
    """Ideal charges with K3's period charge short by a share of its phi1 charge."""
    return model.Coefficients.from_charges(k3_charges((1 - short) * 7 * 53.0))


def closed_form_zero(k3_units):
    """Upper zero of K3 z^2 + (K1 K5 - 2 K3) z + K3 at the ideal counts with K3 of the given units."""
    units = model.UNITS
    a = 2 - units["k1"] / units["ca"] * units["k5"] / k3_units
    return math.acos(a / 2) / (2 * math.pi) * model.FCLK


def test_s2_sample_a_period_late_is_the_period_charge():
    # With w = z the S2 term is -S (z - 1)^2, so N(z) = K1 K5 z + (K3 - S)(z - 1)^2 exactly
    print("S2 path sampled one period after K3")
    zero = model.zero_frequency(s2_coefficients(), s2_delay=model.PERIOD)
    assert zero == pytest.approx(closed_form_zero(7 * 0.985), rel=1e-9)


def test_s2_sample_half_a_period_late_takes_half():
    # With w = z^(1/2), the S2 term acts as K3 less S (w - 1)/(z - 1) = S/(1 + z^(1/2)), whose real part is S/2 at
    # any frequency, so to first order the zero is that of K3 - S/2. The zero moves by 0.66 kHz from that of K3.
    print("S2 path sampled half a period after K3")
    plain = closed_form_zero(7)
    zero = model.zero_frequency(s2_coefficients(), s2_delay=model.PERIOD / 2)
    expected = closed_form_zero(7 * (1 - 0.015 / 2))
    assert abs(zero - expected) < 0.01 * abs(expected - plain)
    assert model.zero_frequency(s2_coefficients(), s2_delay=0.0) == pytest.approx(plain, rel=1e-9)


def test_zero_search_finds_the_root():
    # Without an S2 path the search over |N| and the root of N agree
    print("deepest point of an exact zero")
    transfer = model.strobe_transfer(model.Coefficients.ideal(), s2_delay=model.PERIOD / 2)
    assert transfer.instants
    assert transfer.zero_hz() == pytest.approx(model.zero_frequency(model.Coefficients.ideal()), rel=1e-10)


@pytest.mark.parametrize("low, high", [(0.0, 3.0), (-1.0, 2.0)])
def test_deepest_point_of_a_parabola(low, high):
    print(f"least of (x - 1.25)^2 between {low} and {high}")
    assert model.deepest(lambda x: (x - 1.25) ** 2, low, high) == pytest.approx(1.25, abs=1e-9)


def test_strobe_attenuation_of_a_transfer():
    print("strobe attenuation of the ideal transfer against the coefficients'")
    c = model.Coefficients.ideal()
    assert model.ideal_transfer().attenuation_db() == pytest.approx(model.attenuation_db(c), abs=1e-9)


# Sweep of the square's edge phase

def square_notches(monkeypatch, notch):
    """Replace each case's attenuation by a function of its edge, and keep the cases asked for."""
    asked = []

    def attenuation(parameters, case, *_):
        asked.append(case)
        return notch(case.edge)

    monkeypatch.setattr(model, "ripple_attenuation_db", attenuation)
    return asked


@pytest.mark.parametrize("notch, worst, phase", [(lambda edge: 90 - 1e7 * edge, 90 - 7.03125, 703.125),
                                                 (lambda edge: 80 + 1e7 * edge, 80.0, 0.0),
                                                 (lambda edge: 85 + abs(edge - 328.125e-9) * 1e7, 85.0, 328.125)])
def test_sweep_takes_the_worst_phase(monkeypatch, notch, worst, phase):
    print(f"sweep whose worst phase is {phase} ns")
    asked = square_notches(monkeypatch, notch)
    result = model.sweep(corner())
    assert result[0] == pytest.approx(worst, abs=1e-9)
    assert result[1] == pytest.approx(phase, abs=1e-9)
    assert [case.edge for case in asked] == pytest.approx([k * 46.875e-9 for k in range(16)], abs=1e-18)
    assert all((case.level, case.sine, case.square) == (20e-3, 0.0, 10e-3) for case in asked)


def test_sweep_of_the_design_values():
    # K1 2.6 ns ahead of K3 at tt leaves its worst where the edge's exponential is steepest at the samples, late in
    # phi1, and the sweep holds the worst case's own notch there
    print("sweep at the design values")
    parameters = corner()
    worst, phase = model.sweep(parameters)
    assert 0 <= phase < 750
    assert worst == pytest.approx(model.ripple_attenuation_db(parameters, model.square_at(phase * 1e-9)), abs=1e-9)
    assert worst < model.ripple_attenuation_db(parameters, model.RIPPLE_CASES[1])


def test_sweep_without_phases_fails():
    print("sweep of no phases")
    with pytest.raises(model.ModelError, match="at least one phase"):
        model.sweep(corner(), phases=0)
