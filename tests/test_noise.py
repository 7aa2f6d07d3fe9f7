"""Noise bench: kT/C, referral through the model, log reading and figures"""

import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest

from blellip import mismatch, model, noise
from blellip.mismatch import BenchError

from test_mismatch import fake_ngspice, signoff_environment

CASES = Path(__file__).parent / "cases" / "noise"
KELVIN_TT = 300.15


def read_case(name):
    return (CASES / name).read_text()


def case_inputs():
    capacitances = mismatch.printed_values(read_case("charges.log"), mismatch.CAPACITANCES)
    ota = mismatch.printed_values(read_case("noise_ota.log"), noise.OTA_FIGURES)
    return capacitances, ota, read_case("noise_aa.log")


def case_results(capacitances=None, ota=None, aa_log=None):
    default_capacitances, default_ota, default_aa = case_inputs()
    return noise.figures(capacitances or default_capacitances, ota or default_ota, aa_log or default_aa,
                         803.849, KELVIN_TT)


# Physics

def test_ktc_of_one_picofarad():
    print("kT/C of 1 pF at 300 K")
    assert noise.ktc_rms(1e-12, 300.0) == pytest.approx(64.36e-6, abs=0.05e-6)


def test_ktc_needs_a_capacitance():
    print("kT/C of no capacitance")
    with pytest.raises(BenchError, match="positive"):
        noise.ktc_rms(0.0, 300.0)


def test_in_band_fraction():
    # A flat referral keeps exactly 15 kHz / 666.7 kHz of a white sampled sequence
    print("in-band share of white sampled noise")
    assert noise.in_band_fraction() == pytest.approx(15e3 / (4e6 / 3 / 2), rel=1e-12)
    assert noise.in_band_fraction() == pytest.approx(0.0225, rel=1e-12)
    coefficients = model.Coefficients.ideal()
    signal, _ = model.polynomials(coefficients)
    assert noise.sampled_power(1.0, signal, coefficients) == pytest.approx(0.0225, rel=1e-6)


# Referral

def test_k1_referral_is_one_at_dc():
    print("K1 charge referred to the input at DC")
    coefficients = model.Coefficients.ideal()
    dc = noise.referral(noise.int1_numerator(coefficients), coefficients, [0.0])[0]
    assert dc * coefficients.k1 == pytest.approx(1.0, rel=1e-12)


def test_referrals_at_dc():
    # INT2's own charge is held off at DC by INT1, K4 returns OTA2's noise at K4/K1 = 1/5, and OTA1's
    # summing node carries K1 + K4 + inj1 = 37 units over K1's 30
    print("referrals of INT2, OTA1, OTA2 and the output at DC")
    coefficients = model.Coefficients.ideal()
    at_dc = {name: noise.referral(function(coefficients), coefficients, [0.0])[0]
             for name, function in (("int2", noise.int2_numerator), ("ota1", noise.ota1_numerator),
                                    ("ota2", noise.ota2_numerator), ("output", noise.output_numerator))}
    assert at_dc["int2"] == pytest.approx(0.0, abs=1e-12)
    assert at_dc["ota1"] == pytest.approx(37 / 30, rel=1e-9)
    assert at_dc["ota2"] == pytest.approx(6 / 30, rel=1e-9)
    assert at_dc["output"] == pytest.approx(1 / 5, rel=1e-9)


def test_int2_referral_rises_with_frequency():
    print("INT2 charge referral at 1.5 kHz and 15 kHz")
    coefficients = model.Coefficients.ideal()
    low, high = noise.referral(noise.int2_numerator(coefficients), coefficients, [1.5e3, 15e3])
    assert high / low == pytest.approx(10, rel=0.05)


@pytest.mark.parametrize("part, ratio", [("k1", 0.5), ("k4", 2.0)])
def test_larger_capacitor(part, ratio):
    # K1 refers at 1, so twice its capacitance halves its kT/C power. K4 refers at K4/K1, so twice its
    # capacitance doubles its share: (2 K4/K1)^2 kT/(2 C4).
    print(f"{part} branch twice as large")
    capacitances, _, _ = case_inputs()
    reference = noise.ktc_parts(capacitances, KELVIN_TT)[part]
    for side in "pn":
        capacitances[model.figure_name(part, side)] *= 2
    assert noise.ktc_parts(capacitances, KELVIN_TT)[part] / reference == pytest.approx(ratio, rel=0.01)


def test_every_capacitance_doubled():
    print("every capacitance twice as large")
    capacitances, _, _ = case_inputs()
    reference = case_results(capacitances=dict(capacitances))
    doubled = {name: 2 * value for name, value in capacitances.items()}
    results = case_results(capacitances=doubled)
    assert results["ktc_uvrms"] == pytest.approx(reference["ktc_uvrms"] / math.sqrt(2), rel=1e-9)
    assert results["ota_uvrms"] == pytest.approx(reference["ota_uvrms"], rel=1e-9)


def test_ota_density_doubled():
    print("OTA1 noise twice as large")
    _, ota, _ = case_inputs()
    reference = case_results(ota=dict(ota))
    for name in ["total_uv_a", "above_uv_a", "density_nv_a"] + [f"band{index}_uv_a" for index in range(1, 5)]:
        ota[name] *= 2
    results = case_results(ota=ota)
    assert results["ota1_uvrms"] == pytest.approx(2 * reference["ota1_uvrms"], rel=1e-9)
    assert results["ota2_uvrms"] == pytest.approx(reference["ota2_uvrms"], rel=1e-9)
    assert results["ota1_bandwidth_mhz"] == pytest.approx(reference["ota1_bandwidth_mhz"], rel=1e-9)


# Figures of the case logs

def test_case_figures():
    # K1's kT/C from the extracted 1.666 pF a side: 4 kT/C folded into 15/666.7 of the band, referred at about 1.
    # The OTA1 part is its folded white noise and its in-band flicker, each at about 37/30.
    print("figures of the tt case logs")
    results = case_results()
    k1 = math.sqrt(4 * noise.BOLTZMANN * KELVIN_TT / 1.666e-12 * 0.0225)
    assert results["ktc_k1_uvrms"] == pytest.approx(1e6 * k1, rel=0.01)
    assert results["ktc_k4_uvrms"] == pytest.approx(results["ktc_k1_uvrms"] / math.sqrt(5), rel=0.01)
    assert results["ota1_band_uvrms"] == pytest.approx(20.61 * 1.24, rel=0.02)
    assert results["input_uvrms"] == pytest.approx(36.67, abs=0.05)
    assert results["poly_ratio_p"] == pytest.approx(1.0, abs=0.01)
    parts = ["ktc_uvrms", "ota_uvrms", "hold_uvrms", "resistor_uvrms"]
    assert results["input_uvrms"] ** 2 == pytest.approx(sum(results[name] ** 2 for name in parts), rel=1e-9)


def test_source_is_not_in_the_input_figure():
    print("the 500 ohm source is printed apart")
    results = case_results()
    assert results["source_uvrms"] > 0.5
    parts = ["ktc_uvrms", "ota_uvrms", "hold_uvrms", "resistor_uvrms"]
    assert results["input_uvrms"] ** 2 == pytest.approx(sum(results[name] ** 2 for name in parts), rel=1e-9)


# Poly resistors

def test_silent_poly_resistor_fails():
    print("res_high_po without thermal noise")
    text = read_case("noise_aa.log")
    band = text.index("noise totals band")
    silent = re.sub(r"^(onoise_total_r\.xaa\.xrp\.r(body|head)) = .*$", r"\1 = 0.0", text[band:], flags=re.M)
    with pytest.raises(BenchError, match="side p makes 0.000 of 4kTR"):
        case_results(aa_log=text[:band] + silent)


def test_poly_noise_at_another_temperature_fails():
    # Noise made at 27 C and judged at 145 C is 15% low in amplitude
    print("poly resistor noise against 4kTR at 418 K")
    capacitances, ota, aa_log = case_inputs()
    with pytest.raises(BenchError, match="4kTR"):
        noise.figures(capacitances, ota, aa_log, 803.849, 418.15)


# Logs

def test_missing_ota_figure_fails():
    print("band3_uv_b missing from the OTA log")
    text = "\n".join(line for line in read_case("noise_ota.log").splitlines() if not line.startswith("band3_uv_b"))
    with pytest.raises(BenchError, match="band3_uv_b"):
        mismatch.printed_values(text, noise.OTA_FIGURES)


def test_garbled_ota_figure_fails():
    print("garbled above_uv_a")
    text = read_case("noise_ota.log").replace("above_uv_a = 9.4449", "above_uv_a = 9.44x49")
    with pytest.raises(BenchError, match="unparsed value of above_uv_a"):
        mismatch.printed_values(text, noise.OTA_FIGURES)


def test_garbled_noise_total_fails():
    print("garbled poly resistor total")
    text = read_case("noise_aa.log").replace("onoise_total_r.xaa.xrn.rhead = 1.6913858726e-07",
                                             "onoise_total_r.xaa.xrn.rhead = 1.69138x8726e-07")
    with pytest.raises(BenchError, match="unparsed noise total of r.xaa.xrn.rhead"):
        case_results(aa_log=text)


@pytest.mark.parametrize("marker", ["noise totals band", "noise totals end"])
def test_missing_marker_fails(marker):
    print(f"AA log without '{marker}'")
    text = read_case("noise_aa.log").replace(marker + "\n", "", 1) if marker.endswith("band") else \
        read_case("noise_aa.log").rsplit(marker, 1)[0]
    with pytest.raises(BenchError, match="section"):
        case_results(aa_log=text)


def test_band_stopping_short_fails():
    # A run from 1 Hz to 15 kHz at 20 points a decade stops at 14.1 kHz and would lose 6% of the band
    print("band run ending at 14.1 kHz")
    _, ota, _ = case_inputs()
    ota["band4_last_hz_a"] = 14125.4
    with pytest.raises(BenchError, match="band4 ends at 14125.4 Hz"):
        case_results(ota=ota)


def test_wrong_common_mode_fails():
    print("case b output common mode 70 mV off")
    _, ota, _ = case_inputs()
    ota["cm_b_mv"] = 70.0
    with pytest.raises(BenchError, match="cm_b_mv"):
        case_results(ota=ota)


@pytest.mark.parametrize("log", ["Using KLU as Direct Linear Solver\nx = 1\n", "x = 1\n"])
def test_solver_other_than_sparse_fails(log):
    print(f"log with solver line {log.splitlines()[0]!r}")
    with pytest.raises(BenchError, match="sparse"):
        noise.check_solver(log, "deck.sp")


def test_sparse_solver_passes():
    print("log on the sparse solver")
    noise.check_solver(read_case("noise_ota.log"), "noise_ota.sp")


# Command

FAKE_RUN = (f'case "$2" in charges.sp) cat {CASES}/charges.log;; noise_ota.sp) cat {CASES}/noise_ota.log;; '
            f'*) cat {CASES}/noise_aa.log;; esac')


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    print("command with all three logs at 27 C")
    fake_ngspice(tmp_path, FAKE_RUN)
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    output = capsys.readouterr().out
    printed = mismatch.printed_values(output, ["input_uvrms", "ktc_uvrms", "ota_uvrms", "resistor_uvrms"])
    assert printed["input_uvrms"] == pytest.approx(36.67, abs=0.05)
    assert "input_uvrms is an estimate, because ngspice has no periodic noise analysis" in output
    assert (tmp_path / "run" / "noise_aa.sp").read_text().startswith("* blellip anti-aliasing filter noise\n")


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("command with ngspice stopping on an error")
    fake_ngspice(tmp_path, FAKE_RUN + "; exit 1")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "error: noise: ngspice stopped with code 1" in capsys.readouterr().out


def test_command_fails_without_temperature(tmp_path, monkeypatch, capsys):
    print("command without the corner's temperature")
    fake_ngspice(tmp_path, FAKE_RUN)
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().out


# Known answers of each part

def test_k3_ktc_by_hand():
    # K3 and the INT2 injection share one floating node a side, sampled once a period when the gate opens:
    # (2 C_node / C_B,total)^2 kT/C_node a side, through (z - 1)^2 / N(z) with N(z) = K1 K5 z + K3 (z - 1)^2.
    # Ideal 53 fF units, in the core's unit counts.
    print("kT/C of K3's floating node against a hand sum")
    capacitances = model.ideal_capacitances(53.0)
    unit, units = 53e-15, model.UNITS
    node, total = (units["k3"] + units["inj2"]) * unit, 2 * units["cb"] * unit
    variance = 2 * (2 * node / total) ** 2 * noise.BOLTZMANN * KELVIN_TT / node
    frequencies = np.linspace(0.0, 15e3, 30001)
    z = np.exp(2j * np.pi * frequencies / (4e6 / 3))
    k1k5, k3 = units["k1"] / units["ca"] * units["k5"] / units["cb"], units["k3"] / units["cb"]
    weight = np.abs((z - 1) ** 2 / (k1k5 * z + k3 * (z - 1) ** 2)) ** 2
    band = np.sum((weight[1:] + weight[:-1]) / 2) * (frequencies[1] - frequencies[0])
    expected = variance * (15e3 / (2e6 / 3)) * band / 15e3
    assert noise.ktc_parts(capacitances, KELVIN_TT)["k3"] == pytest.approx(expected, rel=1e-4, abs=0)


def test_ota2_referral_at_15_khz():
    # OTA2's noise leaves (K5 + K3 + inj2) v on C_B and K4 takes v on top of INT2's output, so its transfer over
    # the signal's is (L z^2 - (L + K4 K5) z) / (K1 K5 z + K3 (z - 1)^2), with L = K5 + K3 + inj2. At 15 kHz the
    # sign of K4 K5 moves the magnitude by about 3%.
    print("OTA2 referral at 15 kHz against a hand expression")
    c = model.Coefficients.ideal()
    z = cmath.exp(2j * math.pi * 15e3 / (4e6 / 3))
    load = c.k5 + c.k3 + c.inj2
    expected = abs((load * z ** 2 - (load + c.k4 * c.k5) * z) / (c.k1 * c.k5 * z + c.k3 * (z - 1) ** 2))
    flipped = abs((load * z ** 2 - (load - c.k4 * c.k5) * z) / (c.k1 * c.k5 * z + c.k3 * (z - 1) ** 2))
    assert abs(expected / flipped - 1) > 0.02
    assert noise.referral(noise.ota2_numerator(c), c, [15e3])[0] == pytest.approx(expected, rel=1e-9)


def test_resistor_folding_by_hand():
    # Above fclk/2 each poly piece folds into the band by 15 kHz / 666.67 kHz, once; in the band it counts whole.
    # Case log, a side: body 2.2219422381 and head 0.90828958985 uV above, 0.41376249966 and 0.16913858726 uV
    # in the band; the 500 ohm source 1.8931500472 uV above and 0.35253594147 uV in the band.
    print("poly resistor power against a hand sum of the case log")
    above = 2 * (2.2219422381e-6 ** 2 + 0.90828958985e-6 ** 2)
    band = 2 * (0.41376249966e-6 ** 2 + 0.16913858726e-6 ** 2)
    powers, _ = noise.resistor_parts(read_case("noise_aa.log"), 803.849, KELVIN_TT)
    assert powers["resistor"] == pytest.approx(above * 15e3 / (2e6 / 3) + band, rel=1e-9, abs=0)
    source = 2 * 1.8931500472e-6 ** 2 * 15e3 / (2e6 / 3) + 2 * 0.35253594147e-6 ** 2
    assert powers["source"] == pytest.approx(source, rel=1e-9, abs=0)
