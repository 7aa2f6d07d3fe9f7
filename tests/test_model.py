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
    # a = 2 - (30/118)(16/7) = 1.41889, so the pair lies at acos(a/2)/(2 pi) = 0.12447 fclk
    print("ideal unit counts: zero pair")
    frequency = model.zero_frequency(model.Coefficients.ideal())
    assert frequency / model.FCLK == pytest.approx(0.124473, abs=1e-6)
    numerator, _ = model.polynomials(model.Coefficients.ideal())
    assert np.abs(np.roots(numerator)) == pytest.approx([1, 1], abs=1e-12)


def test_ideal_denominator():
    print("ideal unit counts: normalised D(z)")
    denominator = model.normalised_denominator(model.Coefficients.ideal())
    assert denominator == pytest.approx([1, -1.8807, 0.8865], abs=1e-4)


def test_ideal_attenuation():
    # The zero pair sits 0.03% of fclk below fclk/8, which leaves about 81.5 dB there
    print("ideal unit counts: attenuation at fclk/8")
    assert model.attenuation_db(model.Coefficients.ideal()) == pytest.approx(81.52, abs=0.05)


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
    a = 2 - (30 / 118) * (16 / 7) / 1.01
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
