"""Logic bench: result readers and the sequencer's reference model"""

import sys
from pathlib import Path

import pytest

from blellip import logic

CASES = Path(__file__).parent / "cases" / "logic"
sys.path.insert(0, str(Path(__file__).parent / "logic"))

from sequencer_model import PERIOD_CLOCKS, Sequencer  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# cocotb results

def test_cocotb_results_pass():
    print("three passing cocotb tests")
    verdicts = logic.cocotb_results(case("cocotb_pass.xml"))
    assert verdicts == {"toggle_every_128_clocks": "pass", "held_clear_while_test_low": "pass",
                        "random_test_changes": "pass"}


def test_cocotb_failure_error_and_skip_are_not_passes():
    print("a failure, an error and a skip")
    verdicts = logic.cocotb_results(case("cocotb_fail.xml"))
    assert verdicts == {"toggle_every_128_clocks": "fail", "held_clear_while_test_low": "pass",
                        "test_falls_mid_count": "fail", "random_test_changes": "skipped"}
    failures, missed, passing = logic.tally(verdicts, set())
    assert sorted(failures) == ["random_test_changes", "test_falls_mid_count", "toggle_every_128_clocks"]


@pytest.mark.parametrize("name, message", [
    ("cocotb_truncated.xml", "unparsed cocotb results"),
    ("cocotb_empty.xml", "ran no test"),
])
def test_unusable_cocotb_results_fail(name, message):
    print(f"unusable results {name}")
    with pytest.raises(logic.BenchError, match=message):
        logic.cocotb_results(case(name))


# Reset test

def test_reset_verdicts():
    print("reset test with one failing case")
    verdicts = logic.reset_results(case("reset.log"))
    assert verdicts == {"test_high_at_power_up": "fail", "test_low_at_power_up": "pass",
                        "test_high_then_cleared": "pass", "test_falls": "pass", "reset_while_counting": "pass"}


@pytest.mark.parametrize("name, message", [
    ("reset_cut_short.log", "no verdict for reset case test_high_at_power_up, test_falls, reset_while_counting"),
    ("reset_no_summary.log", "did not finish"),
    ("reset_garbled.log", "unparsed reset case line"),
])
def test_incomplete_reset_log_fails(name, message):
    print(f"incomplete reset log {name}")
    with pytest.raises(logic.BenchError, match=message):
        logic.reset_results(case(name))


def test_unknown_reset_case_fails():
    print("a case the bench does not know")
    text = case("reset.log").replace("case test_falls:", "case test_other:")
    with pytest.raises(logic.BenchError, match="unknown reset case test_other"):
        logic.reset_results(text)


# Listed misses

def test_listed_misses_from_pending():
    print("misses in the pending list")
    assert logic.listed_misses(case("pending")) == {"test_high_at_power_up"}


def test_tally_keeps_misses_apart():
    print("a listed miss that fails, and one that passes")
    verdicts = logic.reset_results(case("reset.log"))
    verdicts["random_test_changes"] = "fail"
    failures, missed, passing = logic.tally(verdicts, {"test_high_at_power_up", "test_falls"})
    assert failures == ["random_test_changes"]
    assert missed == ["test_high_at_power_up"]
    assert passing == ["test_falls"]


# Reference model

def run_clocks(model, clocks):
    strobes, toggles = [], []
    for _ in range(clocks):
        model.rising()
        if model.strobe:
            strobes.append(model.rising_edges)
        inj = model.inj
        model.falling()
        if model.inj != inj:
            toggles.append(model.rising_edges)
    return strobes, toggles


def test_model_strobe_and_toggle_edges():
    print("STROBE after edges 127 and 255, INJ toggles after 128 and 256")
    model = Sequencer()
    model.set_test(1)
    strobes, toggles = run_clocks(model, 2 * PERIOD_CLOCKS + 10)
    assert strobes == [127, 255]
    assert toggles == [128, 256]
    assert model.inj == 0


def test_model_strobe_falls_on_the_toggle_edge():
    print("STROBE falls on rising edge 128, INJ toggles on the falling edge after it")
    model = Sequencer()
    model.set_test(1)
    run_clocks(model, 127)
    assert model.outputs == (0, 1)
    model.rising()
    assert model.outputs == (0, 0)
    model.falling()
    assert model.outputs == (1, 0)


def test_model_holds_clear_while_test_low():
    print("TEST low clears at once and holds")
    model = Sequencer()
    model.set_test(1)
    run_clocks(model, 200)
    assert model.inj == 1
    model.set_test(0)
    assert model.outputs == (0, 0)
    strobes, toggles = run_clocks(model, 300)
    assert strobes == [] and toggles == []
    assert model.rising_edges == 0
