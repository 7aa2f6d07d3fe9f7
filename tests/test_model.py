"""z-domain model against hand-worked answers"""

import math

import numpy as np
import pytest

from blellip import model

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
DESIGN = {"unit_ff": 53.0, "a0_db": 78.0, "gbw_mhz": 15.0, "ron_kohm": 1.0, "phase_ns": 365.0, "r_side_ohm": 805.0,
          "source_ohm": 500.0, "node_pf": 202.4, "hold_ratio": 1.0}


def corner(**changes):
    values = {"coefficients": model.Coefficients.ideal(), **DESIGN, **changes}
    return model.Parameters(**values)


def settling_only(**changes):
    """Ideal ratios, OTA gain near infinite, switches of 1 ohm, no input loss or hold error: settling alone."""
    values = {"a0_db": 160.0, "ron_kohm": 1e-3, "node_pf": 1e4, "r_side_ohm": 1.0, "source_ohm": 0.0, **changes}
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
        assert model.transfer(parameters).dc_gain() == pytest.approx(expected, rel=2e-4)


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
