"""Figures of the core from its branch charges"""

import math
from pathlib import Path

import pytest

from blellip import charges, model
from blellip.decks import BenchError

CASES = Path(__file__).parent / "cases" / "charges"
UNIT_FF = 55.5


def ideal_values():
    return charges.read(CASES / "ideal")


def write_log(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value:.10e}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def closed_form_zero_hz(k1, k5, ca, k3):
    """Upper zero of K3 z^2 + (K1 K5 - 2 K3) z + K3, with K1 over C_A and K3, K5 over C_B."""
    a = 2 - (k1 / ca) * (k5 / k3)
    return math.acos(a / 2) / (2 * math.pi) * model.FCLK


# Zero

def test_ideal_counts_give_the_closed_form_zero():
    print("zero of the ideal unit counts against the closed form")
    results = charges.figures(ideal_values())
    expected = closed_form_zero_hz(30, 16, 118, 7)
    assert results["zero_khz"] == pytest.approx(expected / 1e3, rel=1e-6)
    assert results["zero_khz"] == pytest.approx(165.96, abs=0.01)
    assert results["zero_error_pct"] == pytest.approx(100 * (expected / model.RIPPLE - 1), abs=1e-6)


def test_zero_takes_the_s2_path_half_a_period_late():
    # K3's period charge 1.5% below its phi1 charge is an S2 path of S = 1.5% of K3, which the S2 node returns
    # from its sample half a period after K3's. To first order that places the zero where K3 - S/2 would: halfway
    # between the zeros of the phi1 charge (165.96 kHz) and of the period charge (167.29 kHz).
    print("K3's phi1 charge with the S2 path")
    values = ideal_values()
    for side in "pn":
        values[f"k3{side}_period_ff"] *= 0.985
    zero = charges.figures(values)["zero_khz"]
    phi1, period = closed_form_zero_hz(30, 16, 118, 7) / 1e3, closed_form_zero_hz(30, 16, 118, 7 * 0.985) / 1e3
    halfway = closed_form_zero_hz(30, 16, 118, 7 * 0.9925) / 1e3
    assert abs(zero - halfway) < 0.01 * (period - phi1)
    assert phi1 < zero < period


def test_zero_follows_the_model():
    print("zero of the charges against the model's with the S2 node half a period late")
    values = ideal_values()
    for side in "pn":
        values[f"k3{side}_period_ff"] *= 0.99
        values[f"k3{side}_ff"] *= 1.003
    coefficients = model.Coefficients.from_charges(values)
    expected = model.zero_frequency(coefficients, s2_delay=model.PERIOD / 2)
    assert charges.figures(values)["zero_khz"] == pytest.approx(expected / 1e3, rel=1e-12)


def test_more_k3_lowers_the_zero():
    print("sign of the zero error")
    values = ideal_values()
    for side in "pn":
        values[f"k3{side}_ff"] *= 1.01
        values[f"k3{side}_period_ff"] *= 1.01
    moved = charges.figures(values)
    assert moved["zero_khz"] == pytest.approx(closed_form_zero_hz(30, 16, 118, 7 * 1.01) / 1e3, rel=1e-9)
    assert moved["zero_error_pct"] < charges.figures(ideal_values())["zero_error_pct"] < 0


def test_zero_on_the_ripple_gives_a_deep_notch():
    print("C_A that puts the zero on fclk/8")
    values = ideal_values()
    exact = 30 * 16 / (7 * (2 - math.sqrt(2)))
    for side in "pn":
        values[f"ca_{side}_ff"] = exact * UNIT_FF
    results = charges.figures(values)
    assert abs(results["zero_error_pct"]) < 1e-6
    assert results["notch_db"] > 120
    assert results["test_notch_db"] > 120
    assert charges.figures(ideal_values())["notch_db"] == pytest.approx(81.5, abs=0.2)


# Test path

def test_test_path_shares_the_normal_zero():
    print("one injection unit a side at the 7/30 level step")
    results = charges.figures(ideal_values())
    assert results["test_zero_error_pct"] == pytest.approx(results["zero_error_pct"], abs=1e-9)
    assert results["test_notch_db"] == pytest.approx(results["notch_db"], abs=1e-6)


def test_test_path_with_a_small_injection_misses_the_zero():
    print("an INT2 injection of 7/30 unit on the same levels")
    values = ideal_values()
    for side in "pn":
        values[f"inj2{side}_ff"] = UNIT_FF * 7 / 30
    results = charges.figures(values)
    test_k3 = 7 / 30 * 7 / 30
    expected = closed_form_zero_hz(1, 16, 118, test_k3)
    assert results["test_zero_error_pct"] == pytest.approx(100 * (expected / model.RIPPLE - 1), rel=1e-6)
    assert results["test_notch_db"] < 45


# Phi2 charge

@pytest.mark.parametrize("p_side, n_side, largest",
                         [(2.5, -4.0, 4.0), (-4.0, 2.5, 4.0), (6.0, 1.0, 6.0), (1.0, 6.0, 6.0)])
def test_phi2_charge_is_the_larger_side(p_side, n_side, largest):
    print(f"phi2 charges {p_side} and {n_side} fF")
    values = ideal_values()
    values["k3p_phi2_ff"], values["k3n_phi2_ff"] = p_side, n_side
    assert charges.figures(values)["phi2_ff"] == largest


# Passband

def test_ideal_passband():
    print("gain, -3 dB frequency, peaking and overshoot of the ideal counts")
    results = charges.figures(ideal_values())
    assert results["gain"] == pytest.approx(5.0, rel=1e-9)
    assert 14.9 < results["f3db_khz"] < 15.1
    assert results["peaking_db"] < 0.01
    assert results["overshoot_pct"] == pytest.approx(2.3, abs=0.2)


def test_short_damping_capacitor_peaks():
    print("K6 of 12 units with C_B of 129")
    values = ideal_values()
    for side in "pn":
        values[f"k6{side}_ff"] = 12 * UNIT_FF
        values[f"cb_{side}_ff"] = 129 * UNIT_FF
    results = charges.figures(values)
    assert results["peaking_db"] > 0.3
    assert results["f3db_khz"] > 17


# Inputs that can't give figures

def test_missing_log_fails(tmp_path):
    print("missing run.log")
    with pytest.raises(BenchError, match="missing"):
        charges.read(tmp_path)


def test_garbled_value_fails():
    print("unparsed value")
    with pytest.raises(BenchError, match="unparsed value of k5n_ff"):
        charges.read(CASES / "garbled")


def test_missing_figure_fails(tmp_path):
    print("log without the phi2 charge")
    values = ideal_values()
    del values["k3n_phi2_ff"]
    with pytest.raises(BenchError, match="k3n_phi2_ff"):
        charges.read(write_log(tmp_path / "short", values))


def test_run_error_fails_the_script(tmp_path, capsys):
    print("log that reports an error")
    folder = tmp_path / "failed"
    folder.mkdir()
    (folder / "run.log").write_text("error: 2 checks of the charge runs failed\n")
    assert charges.main(["--folder", str(folder)]) == 1
    assert "error: charges:" in capsys.readouterr().out


def test_script_prints_every_figure(capsys):
    print("figures printed as name = number")
    assert charges.main(["--folder", str(CASES / "ideal")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) >= {"zero_error_pct", "phi2_ff", "test_notch_db", "peaking_db"}
    assert float(printed["phi2_ff"]) == 4.0
