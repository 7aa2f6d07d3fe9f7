"""Interface figures from their records"""

import math
from pathlib import Path

import numpy as np
import pytest

from blellip import decks, interface, measure, post

CASES = Path(__file__).parent / "cases" / "interface"
LIMITS = (4.9, 5.1, 5.0)


def write(path, columns):
    """A wrdata record of the named columns, time first."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def clock(time):
    """CLK as the fixture drives it: low for the first half period, edges at 374.5 ns and 749.5 ns."""
    phase = (time - 374.5e-9) % post.PERIOD
    return np.where(phase < post.PERIOD / 2, 1.8, 0.0)


def test_settings_are_written_into_the_deck():
    print("offset and VREF resistance into the step deck")
    text = decks.deck_text(interface.BENCHES / "interface_step.sp", "h", "c")
    text = interface.set_values(text, {"offset": -0.2, "vref_ohm": 10e3})
    assert "\n.param offset=-0.2\n" in text
    assert "\nlet vref_ohm = 10000\n" in text


def test_setting_without_its_line_fails():
    print("a setting that the deck lacks")
    with pytest.raises(decks.BenchError, match="level"):
        interface.set_values("* title\n.param offset=0\n", {"level": 0.3})


def test_every_case_finds_its_lines():
    print("every own run against its deck")
    for name, (deck, settings) in interface.cases().items():
        interface.set_values(decks.deck_text(interface.BENCHES / deck, "h", "c"), settings)


def test_load_side():
    # 0.8 pF beside the fixture's 200 fF needs 400 um2 with the plate's growth, 19.85 um of drawn side
    print("MIM side for 1 pF a side")
    assert interface.load_side_um(1.0) == pytest.approx(19.85, abs=1e-9)
    with pytest.raises(decks.BenchError, match="not above"):
        interface.load_side_um(0.1)


def test_header_stops_at_the_cells():
    print("header of a sign-off run deck")
    header = interface.header_of(CASES / "run.sp")
    assert ".temp -40" in header and ".param vdd=1.62" in header
    assert ".include cells.spice" not in header and "vsupply" not in header


@pytest.mark.parametrize("text, message", [("* run\n.temp 27\nvsupply vdd 0 1.8\n", "no '.include cells.spice'"),
                                           ("* run\n.include cells.spice\n", "no temperature")])
def test_unusable_run_deck_fails(tmp_path, text, message):
    print(f"run deck: {message}")
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(decks.BenchError, match=message):
        interface.header_of(path)


def pulse(since, charge_fc, tau=10e-9):
    """A current pulse that carries the charge and peaks at 1/e of charge over tau, tau after it starts."""
    return 1e-15 * charge_fc * since / tau ** 2 * np.exp(-since / tau)


def input_record(path, switched_pf=(1.7, 1.9), static_pf=(202.0, 198.0), charges_fc=(30.0, 10.0)):
    """An input record with known capacitances a side, and VREF charge pulses after the CLK falls and rises."""
    time = np.arange(0, 35e-6, 2e-9)
    vref = 0.9 - 1e-4
    currents = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        voltage = vref + sign * (0.040 + 0.005 * np.sin(2 * math.pi * interface.TONE * time))
        slope = sign * 0.005 * 2 * math.pi * interface.TONE * np.cos(2 * math.pi * interface.TONE * time)
        index = 0 if side == "p" else 1
        currents[side] = (1e-12 * switched_pf[index] * interface.FCLK * (voltage - vref)
                          + 1e-12 * static_pf[index] * slope)
        currents[f"v{side}"] = voltage
    level = clock(time)
    since_fall = (time - 749.5e-9) % post.PERIOD
    since_rise = (time - 374.5e-9) % post.PERIOD
    reference = (pulse(since_fall, charges_fc[0]) * (since_fall < post.PERIOD / 2)
                 + pulse(since_rise, charges_fc[1]) * (since_rise < post.PERIOD / 2))
    write(path / "input.txt", {"time": time, "iinp": currents["p"], "iinn": currents["n"], "iref": reference,
                               "v(inp)": currents["vp"], "v(inn)": currents["vn"],
                               "v(vref)": vref - 1e3 * reference, "v(clk)": level})


def test_input_capacitances(tmp_path):
    print("switched and static capacitance of each input")
    input_record(tmp_path)
    figures = interface.input_figures(tmp_path)
    assert figures["switched_p_pf"] == pytest.approx(1.7, rel=2e-3)
    assert figures["switched_n_pf"] == pytest.approx(1.9, rel=2e-3)
    assert figures["static_p_pf"] == pytest.approx(202.0, rel=2e-3)
    assert figures["static_n_pf"] == pytest.approx(198.0, rel=2e-3)


def test_vref_charge_after_each_edge(tmp_path):
    # 40 fC a period is 53.3 nA; the pulses of 30 fC and 10 fC peak at 1.10 uA and 0.37 uA
    print("VREF charge and peak after CLK falls and rises")
    input_record(tmp_path)
    figures = interface.input_figures(tmp_path)
    assert figures["vref_phi1_fc"] == pytest.approx(30.0, rel=1e-2)
    assert figures["vref_phi2_fc"] == pytest.approx(10.0, rel=1e-2)
    assert figures["vref_ua"] == pytest.approx(40e-15 * interface.FCLK * 1e6, rel=1e-2)
    assert figures["vref_phi1_peak_ua"] == pytest.approx(30 / (10 * math.e), rel=1e-2)
    assert figures["vref_phi2_peak_ua"] == pytest.approx(10 / (10 * math.e), rel=1e-2)
    assert figures["vref_ripple_mv"] == pytest.approx(30 / (10 * math.e), rel=1e-2)


def test_input_without_offset_fails(tmp_path):
    print("input record with both sides at VREF")
    input_record(tmp_path)
    record = measure.read_wrdata(tmp_path / "input.txt", ["iinp", "iinn", "iref", "v(inp)", "v(inn)", "v(vref)",
                                                          "v(clk)"])
    record["v(inp)"] = record["v(vref)"] + 0.005 * np.sin(2 * math.pi * interface.TONE * record["time"])
    write(tmp_path / "input.txt", record)
    with pytest.raises(measure.MeasureError, match="no DC offset"):
        interface.input_figures(tmp_path)


def test_garbled_and_missing_records_fail(tmp_path):
    print("garbled and missing input records")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        interface.input_figures(CASES / "garbled")
    with pytest.raises(measure.MeasureError, match="missing"):
        interface.input_figures(tmp_path)


def tracking_record(left):
    """A hold that tracks a target frozen while CLK is high and keeps the share left of each step, from a step at
    10 us."""
    time = np.arange(0, 40e-6, 1e-9)
    phase = clock(time)
    period = np.floor((time - 374.5e-9) / post.PERIOD)
    target = np.where(time > 10e-6, 0.2 * (1 - 0.85 ** np.maximum(period - 12, 0)), 0.0)
    held = np.zeros_like(time)
    value = 0.0
    tracking_time = post.PERIOD / 2
    tau = -tracking_time / math.log(left)
    rise = None
    for index, moment in enumerate(time):
        if phase[index] > 0.9:
            if rise is None:
                rise, start = moment, value
            value = target[index] + (start - target[index]) * math.exp(-(moment - rise) / tau)
        else:
            rise = None
        held[index] = value
    return time, held, target, phase


@pytest.mark.parametrize("left", [0.004, 0.02])
def test_tracking_share(left):
    print(f"hold that leaves {100 * left:g}% of each step")
    time, held, target, level = tracking_record(left)
    assert interface.tracking_pct(time, held, target, level, 10e-6) == pytest.approx(100 * left, rel=0.05)


def kick_records(tmp_path, hold_mv=5.0, track_mv=0.3, capacitance=34e-15):
    """A run with kicks of 1 V through the capacitance, reads moved by known amounts, and its quiet twin."""
    time = np.arange(0, 42.6e-6, 1e-9)
    level = clock(time)
    quiet = 0.4 - 0.05 * np.exp(-time / 20e-6)
    since_rise = (time - 374.5e-9) % post.PERIOD
    since_fall = (time - 749.5e-9) % post.PERIOD
    tracking = (time > 30e-6) & (time < 36e-6) & (since_rise > 20e-9) & (since_rise < 200e-9)
    holding = (time > 36e-6) & (time < 42e-6) & (since_fall > 20e-9) & (since_fall < 395e-9)
    kick = np.where(tracking | holding, 1.0, 0.0)
    current = capacitance * np.gradient(kick, time)
    moved = np.where((time > 30e-6) & (time < 36.4e-6), 1e-3 * track_mv, 0.0)
    moved += np.where((time > 36.4e-6), 1e-3 * hold_mv, 0.0)
    (tmp_path / "kick").mkdir()
    (tmp_path / "quiet").mkdir()
    write(tmp_path / "kick" / "kick.txt", {"time": time, "vout": quiet + moved, "v(clk)": level, "ikick": current,
                                           "v(kick4)": kick})
    write(tmp_path / "quiet" / "kick.txt", {"time": time, "vout": quiet, "v(clk)": level, "ikick": 0 * time,
                                            "v(kick4)": 0 * time})


def test_kick_back(tmp_path):
    print("read errors from kicks while tracking and through phi1")
    kick_records(tmp_path)
    figures = interface.kick_figures(tmp_path / "kick", tmp_path / "quiet")
    assert figures["kick_fc"] == pytest.approx(34.0, rel=0.02)
    assert figures["track_error_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["hold_error_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["hold_tolerated_fc"] == pytest.approx(0.4 * 34.0 / 5.0, rel=0.02)


def test_kick_records_swapped_fail(tmp_path):
    print("kicked and quiet runs given the wrong way round")
    kick_records(tmp_path)
    with pytest.raises(measure.MeasureError, match="not a run without kicks"):
        interface.kick_figures(tmp_path / "quiet", tmp_path / "kick")
    with pytest.raises(measure.MeasureError, match="not a run without kicks"):
        interface.kick_figures(tmp_path / "kick", tmp_path / "kick")


def overload_record(path, level=0.3, tau=15e-6, clip=0.55):
    """The held output clips at clip while 5 times the input exceeds it, and decays with tau after 47 us."""
    time = np.arange(0, 137e-6, 5e-9)
    vin = np.where((time > 2e-6) & (time < 47e-6), level, 0.0)
    output = np.where(time < 2e-6, 0.0, np.minimum(5 * level, clip) * (1 - np.exp(-(time - 2e-6) / 3e-6)))
    output = np.where(time >= 47e-6, output[np.searchsorted(time, 47e-6) - 1] * np.exp(-(time - 47e-6) / tau), output)
    common = 0.9 + 0.01 * (vin > 0)
    write(path / "overload.txt", {"time": time, "vout": output, "v(clk)": clock(time), "vin": vin,
                                  "int1": 2 * output, "int2": output, "cm1": common, "cm2": 0.9 + 0 * time,
                                  "vcm": 0.9 + 0 * time})


def test_overload_and_recovery(tmp_path):
    # 0.55 V ends about 1.67 mV above 0 after 87 us, so it comes within 4 mV of that in
    # 15 us x ln(0.55 / 5.67 mV) = 68.6 us, read at the next CLK rising edge
    print("overload to +300 mV and recovery")
    overload_record(tmp_path)
    figures = interface.overload_figures(tmp_path)
    assert figures["held_max_v"] == pytest.approx(0.55, rel=1e-3)
    assert figures["held_late_min_v"] == pytest.approx(0.55, rel=1e-3)
    assert figures["int1_max_v"] == pytest.approx(1.1, rel=1e-3)
    assert figures["cm_excursion_mv"] == pytest.approx(10.0, rel=1e-3)
    assert 68.5 <= figures["recovery_us"] <= 68.6 + 0.76


def test_input_within_range_is_no_overload(tmp_path):
    print("input of 100 mV")
    overload_record(tmp_path, level=0.1)
    with pytest.raises(measure.MeasureError, match="no overload"):
        interface.overload_figures(tmp_path)


def test_common_range_in_both_orders():
    print("common-mode range about VREF")
    found = {-0.3: {"gain": 4.7, "overshoot_pct": 2.4}, -0.2: {"gain": 4.97, "overshoot_pct": 2.4},
             0.0: {"gain": 4.98, "overshoot_pct": 2.4}, 0.1: {"gain": 4.96, "overshoot_pct": 2.4},
             0.2: {"gain": 4.98, "overshoot_pct": 6.0}}
    assert interface.common_range(found, LIMITS) == (-0.2, 0.1)
    assert interface.common_range(dict(reversed(found.items())), LIMITS) == (-0.2, 0.1)


def test_common_range_fails_at_vref():
    print("gain row missed at the VREF common mode")
    with pytest.raises(decks.BenchError, match="VREF common mode"):
        interface.common_range({0.0: {"gain": 4.8, "overshoot_pct": 2.4}}, LIMITS)


def test_load_range_in_both_orders():
    print("largest load with the hold settled")
    found = {0.2: {"gain": 4.98, "overshoot_pct": 2.4, "tracking_pct": 0.01},
             1.0: {"gain": 4.98, "overshoot_pct": 2.5, "tracking_pct": 0.6},
             2.0: {"gain": 4.98, "overshoot_pct": 2.6, "tracking_pct": 3.1}}
    assert interface.load_range(found, LIMITS) == 1.0
    assert interface.load_range(dict(reversed(found.items())), LIMITS) == 1.0
    found[0.2]["tracking_pct"] = 1.5
    with pytest.raises(decks.BenchError, match="lightest load"):
        interface.load_range(found, LIMITS)


def test_limits_come_from_the_rows():
    print("gain and overshoot bounds of the locked rows")
    assert interface.row_limits() == (4.9, 5.1, 5)


def times(folder, commits, drop=None):
    names = [name for name in (*interface.SIGNOFF_BENCHES, *interface.cases()) if name != drop]
    folder.mkdir(parents=True)
    (folder / "times.csv").write_text("".join(f"{name},100,{commits.get(name, '0123abc')}\n" for name in names))


def test_runs_name_one_commit(tmp_path):
    print("commit of every run")
    for corner in interface.CORNERS:
        times(tmp_path / corner, {})
    assert interface.run_commit(tmp_path, interface.CORNERS) == "0123abc"


def test_runs_on_two_commits_fail(tmp_path):
    print("runs on two commits")
    for corner in interface.CORNERS:
        times(tmp_path / corner, {"kick": "4567def"} if corner == "tt" else {})
    with pytest.raises(decks.BenchError, match="different commits"):
        interface.run_commit(tmp_path, interface.CORNERS)


def test_missing_run_fails(tmp_path):
    print("a corner without its overload run")
    for corner in interface.CORNERS:
        times(tmp_path / corner, {}, drop="overload" if corner == "fast_hot" else None)
    with pytest.raises(decks.BenchError, match="no run of overload"):
        interface.run_commit(tmp_path, interface.CORNERS)


def test_garbled_run_list_fails(tmp_path):
    print("garbled times.csv")
    for corner in interface.CORNERS:
        times(tmp_path / corner, {})
    with (tmp_path / "tt" / "times.csv").open("a") as handle:
        handle.write("supply 100 0123abc\n")
    with pytest.raises(decks.BenchError, match="unparsed line"):
        interface.run_commit(tmp_path, interface.CORNERS)


def corner(gain=4.98, slow_load=False):
    """Figures of one corner's runs, as corner_figures gives them."""
    step = {"gain": gain, "overshoot_pct": 2.4, "delay_us": 15.1, "tracking_pct": 0.05, "summing_cm_v": 0.9,
            "vref_v": 0.9}
    found = {name: dict(step) for name, (deck, _) in interface.cases().items()
             if deck in ("interface_step.sp", "interface_load.sp")}
    found["common_-0.30"]["gain"] = 4.5
    found["load_2p"]["tracking_pct"] = 3.0 if slow_load else 0.4
    found["input"] = {"switched_p_pf": 2.3, "switched_n_pf": 2.2, "static_p_pf": 206.0, "static_n_pf": 203.0,
                      "vref_ua": -0.002, "vref_phi1_fc": 10.3, "vref_phi2_fc": -12.1, "vref_phi1_peak_ua": 3.0,
                      "vref_phi2_peak_ua": 4.2, "vref_ripple_mv": 7.2}
    found["kick"] = {"kick_fc": 33.7, "track_error_mv": 0.12, "hold_error_mv": 14.6, "hold_mv_per_fc": 0.435,
                     "hold_tolerated_fc": 0.92}
    found["overload"] = {"held_max_v": 1.22, "held_late_min_v": 1.2, "held_late_max_v": 1.22, "int1_max_v": 1.47,
                         "int2_max_v": 1.27, "cm_excursion_mv": 48.3, "recovery_us": 76.1, "final_mv": 0.3}
    found["supply"] = {"idd_ua": 209.3}
    found["startup"] = {"time_us": [3.0, 4.0, 5.0, 6.0], "cm_offset_mv": [1.0, -2.5, 0.5, 0.2], "vref_first_ua": 59.0}
    found["skew"] = {"k1_instant_ns": -5.1, "k3_instant_ns": -5.4, "skew_ns": 0.6}
    return found


def test_tables_read_every_corner():
    print("interface tables from three corners")
    figures = {"tt": corner(), "slow_cold": corner(gain=4.975, slow_load=True), "fast_hot": corner(gain=4.985)}
    text = interface.tables(figures, "make interface on commit 0123abc", LIMITS)
    assert ".. list-table:: VREF, make interface on commit 0123abc" in text
    assert "   * - DC gain, input common mode at VREF\n     - 4.9800\n     - 4.9750\n     - 4.9850" in text
    assert "over which the gain and overshoot rows hold, of those run (V)\n     - -0.2 to +0.3" in text
    assert "of the hold's step left (pF)\n     - 2.0\n     - 1.0\n     - 2.0" in text
    assert "VREF first (us)\n     - 5.00\n" in text
    assert "against VREF after start-up, largest (mV)\n     - -2.50\n" in text
    assert "while VDD is still 0 V (uA)\n     - 59\n" in text
    assert "     - 0.92\n     - extracted core\n     - interface_kick\n" in text


@pytest.mark.parametrize("sides", [(2.3, 2.2), (2.2, 2.3)])
def test_larger_side_in_both_orders(sides):
    print(f"switched capacitance of INP and INN at {sides}")
    figures = {name: corner() for name in interface.CORNERS}
    for found in figures.values():
        found["input"]["switched_p_pf"], found["input"]["switched_n_pf"] = sides
    text = interface.tables(figures, "a run", LIMITS)
    assert "Switched capacitance, larger of INP and INN (pF)\n     - 2.300\n" in text
