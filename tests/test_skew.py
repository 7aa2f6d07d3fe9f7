"""Effective sampling instants from the skew bench's printed values"""

import pytest

from blellip import skew
from blellip.decks import BenchError

RAMP_NS = 150.0
END_NS = 1875.5
CLOCK_NS = 1874.5
MOVE_V = 0.1
K1_GAIN = 0.256
K3_GAIN = 0.0497


def poles(values, name, difference, centre=0.9):
    values[f"{name.format(pole='p')}"] = centre + difference / 2
    values[f"{name.format(pole='n')}"] = centre - difference / 2


def side_values(values, side, sign, k1_lag_ns, k3_lag_ns, k4_share=0.8):
    """The values that a side's step and ramp print for branches of known lags, with K4 seeing part of INT2's move."""
    move = sign * MOVE_V
    step2 = K3_GAIN * move
    ramp2 = step2 * (1 - k3_lag_ns / RAMP_NS)
    k4_ramp = k4_share * ramp2
    step1 = K1_GAIN * (move - skew.K4_OVER_K1 * step2)
    ramp1 = K1_GAIN * (move * (1 - k1_lag_ns / RAMP_NS) - skew.K4_OVER_K1 * k4_ramp)
    base = {"int1": 0.002, "int2": -0.001, "k4": -0.001}
    for stage, moves in (("step", {"int1": step1, "int2": step2, "k4": step2}),
                         ("ramp", {"int1": ramp1, "int2": ramp2, "k4": k4_ramp})):
        for integrator, change in moves.items():
            poles(values, f"{stage}_{integrator}_{{pole}}_{side}", base[integrator] + change)


def bench_values(lags, both=(6.2, 4.4)):
    """Printed values for lags {'k1p': ns, 'k3n': ns, 'k1n': ns, 'k3p': ns}, and K1's and K3's lags with both inputs
    moving."""
    values = {"ramp_end_ns": END_NS, "ramp_ns": RAMP_NS, "move_v": MOVE_V, "clock_rise_ns": CLOCK_NS}
    for integrator, level in (("int1", 0.002), ("int2", -0.001), ("k4", -0.001)):
        poles(values, f"base_{integrator}_{{pole}}", level)
    for side, sign, first, third in skew.SIDES:
        side_values(values, side, sign, lags[first], lags[third])
    side_values(values, skew.BOTH[0], skew.BOTH[1], *both)
    return values


def test_known_lags_give_their_instants():
    print("instants of branches with lags of 6 and 4.5 ns on one side, 7 and 5 ns on the other")
    lags = {"k1p": 6.0, "k3n": 4.5, "k1n": 7.0, "k3p": 5.0}
    figures = skew.instants(bench_values(lags))
    for branch, lag in lags.items():
        assert figures[f"{branch}_instant_ns"] == pytest.approx(END_NS - lag - CLOCK_NS, abs=1e-9)
    assert figures["skew_ns"] == pytest.approx(2.0, abs=1e-9)
    assert figures["k1_instant_ns"] == pytest.approx(END_NS - 6.2 - CLOCK_NS, abs=1e-9)
    assert figures["k3_instant_ns"] == pytest.approx(END_NS - 4.4 - CLOCK_NS, abs=1e-9)


def test_k4_share_is_taken_back_from_int1():
    print("K1's instant does not follow the part of INT2's move that K4 samples")
    lags = {"k1p": 6.0, "k3n": 4.5, "k1n": 6.0, "k3p": 4.5}
    values = bench_values(lags)
    side_values(values, 1, 1.0, 6.0, 4.5, k4_share=0.5)
    assert skew.instants(values)["k1p_instant_ns"] == pytest.approx(END_NS - 6.0 - CLOCK_NS, abs=1e-9)


def test_skew_takes_the_larger_side_in_both_orders():
    print("skew is the larger side's difference, whichever side holds it")
    first = skew.instants(bench_values({"k1p": 8.0, "k3n": 5.0, "k1n": 5.5, "k3p": 5.0}))
    second = skew.instants(bench_values({"k1p": 5.5, "k3n": 5.0, "k1n": 8.0, "k3p": 5.0}))
    assert first["skew_ns"] == pytest.approx(3.0, abs=1e-9)
    assert second["skew_ns"] == pytest.approx(3.0, abs=1e-9)


def test_a_later_k3_is_not_read_as_a_later_k1():
    print("sign of the instants: the branch with the longer lag samples earlier")
    figures = skew.instants(bench_values({"k1p": 2.0, "k3n": 6.0, "k1n": 2.0, "k3p": 6.0}))
    assert figures["k3n_instant_ns"] < figures["k1p_instant_ns"]
    assert figures["k1p_instant_ns"] - figures["k3n_instant_ns"] == pytest.approx(4.0, abs=1e-9)


def test_both_sides_give_the_differential_instants():
    print("the runs that move both inputs give K1's and K3's differential instants")
    values = bench_values({"k1p": 6.0, "k3n": 4.5, "k1n": 6.0, "k3p": 4.5})
    side_values(values, 0, 1.0, 6.0, 4.5)
    figures = skew.both_instants(values)
    assert figures["k1_instant_ns"] == pytest.approx(END_NS - 6.0 - CLOCK_NS, abs=1e-9)
    assert figures["k3_instant_ns"] == pytest.approx(END_NS - 4.5 - CLOCK_NS, abs=1e-9)


def test_both_sides_deck_rewrites_the_loop_once():
    print("the differential deck loops over side 0 alone")
    text = skew.both_sides_deck("* deck\nforeach side 1 2 0\n  tran 1n 1u\nend\n")
    assert "foreach side 0\n" in text and "foreach side 1 2" not in text
    with pytest.raises(BenchError):
        skew.both_sides_deck("* deck\nforeach side 1\nend\n")


def test_a_ramp_that_overshoots_its_step_fails():
    print("a branch past its step at the ramp's end is no instant")
    values = bench_values({"k1p": 6.0, "k3n": 4.5, "k1n": 6.0, "k3p": 4.5})
    side_values(values, 1, 1.0, 6.0, -30.0)
    with pytest.raises(BenchError, match="outside"):
        skew.instants(values)


def test_a_step_too_small_fails():
    print("a run whose step barely moves the integrators fails")
    values = bench_values({"k1p": 6.0, "k3n": 4.5, "k1n": 6.0, "k3p": 4.5})
    for pole in "pn":
        values[f"step_int2_{pole}_1"] = values[f"base_int2_{pole}"]
    with pytest.raises(BenchError, match="too little"):
        skew.instants(values)


def test_missing_and_garbled_logs_fail(tmp_path):
    print("a missing log, a missing value and a garbled value each fail")
    with pytest.raises(BenchError, match="missing"):
        skew.read(tmp_path)
    values = bench_values({"k1p": 6.0, "k3n": 4.5, "k1n": 6.0, "k3p": 4.5})
    lines = [f"{name} = {value:.12e}" for name, value in values.items() if name != "ramp_ns"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="ramp_ns"):
        skew.read(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(lines + ["ramp_ns = fast"]) + "\n")
    with pytest.raises(BenchError, match="unparsed"):
        skew.read(tmp_path)
