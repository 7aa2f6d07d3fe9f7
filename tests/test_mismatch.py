"""Mismatch bench: deck building, log reading and figures"""

import math
import os
import stat
from pathlib import Path

import pytest

from blellip import mismatch, model, modelbench

CASES = Path(__file__).parent / "cases" / "mismatch"
A0_70DB = 10 ** (70 / 20)


def read_case(name, names):
    return mismatch.printed_values((CASES / name).read_text(), names)


def case_figures():
    capacitances = read_case("charges.log", mismatch.CAPACITANCES)
    ota = read_case("ota_gain.log", mismatch.OTA_FIGURES)
    return capacitances, ota


# Decks

def test_deck_takes_the_cells_from_signoff():
    print("charges deck on the sign-off header and cells")
    text = mismatch.deck_text(mismatch.CHARGES, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* blellip core branch charges"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "../circuits/" not in text
    assert "xcore xp xn" in text and text.rstrip().endswith(".end")


def test_ota_deck_takes_the_cells_from_signoff():
    print("OTA deck on the sign-off header and cells")
    text = mismatch.deck_text(mismatch.OTA_GAIN, "h.spice", "c.spice")
    assert "../circuits/" not in text
    copies = [line for line in text.splitlines() if line.startswith("x") and line.endswith(" openloop")]
    assert len(copies) == 2


def test_deck_without_title_fails(tmp_path):
    print("deck without a title line")
    deck = tmp_path / "bad.sp"
    deck.write_text(".include ../circuits/core.spice\n.end\n")
    with pytest.raises(mismatch.BenchError, match="title"):
        mismatch.deck_text(deck, "h", "c")


def test_missing_deck_fails(tmp_path):
    print("missing deck")
    with pytest.raises(mismatch.BenchError, match="missing"):
        mismatch.deck_text(tmp_path / "none.sp", "h", "c")


# Logs

def test_case_logs_read():
    print("case logs")
    capacitances, ota = case_figures()
    assert capacitances["k4p_ff"] == 318.0
    assert capacitances["inj2n_ff"] == pytest.approx(12.36667)
    assert ota["first_cm_mv"] == pytest.approx(-5.294039539)


def test_missing_figure_fails():
    print("figure missing from the log")
    text = (CASES / "charges.log").read_text().replace("k6n_ff = 8.480000e+02\n", "")
    with pytest.raises(mismatch.BenchError, match="k6n_ff"):
        mismatch.printed_values(text, mismatch.CAPACITANCES)


def test_garbled_figure_fails():
    print("garbled figure")
    text = (CASES / "charges.log").read_text().replace("k6n_ff = 8.480000e+02", "k6n_ff = 8.48000e+0x2")
    with pytest.raises(mismatch.BenchError, match="unparsed value of k6n_ff"):
        mismatch.printed_values(text, mismatch.CAPACITANCES)


def test_repeated_figure_fails():
    print("figure printed twice")
    text = (CASES / "charges.log").read_text() + "k1p_ff = 1.6e+03\n"
    with pytest.raises(mismatch.BenchError, match="twice|2 times"):
        mismatch.printed_values(text, mismatch.CAPACITANCES)


def test_not_a_number_fails():
    print("figure that is not a number")
    text = (CASES / "ota_gain.log").read_text().replace("7.0000000000e+01\na0_second", "nan\na0_second")
    with pytest.raises(mismatch.BenchError, match="a0_first_db is nan"):
        mismatch.printed_values(text, mismatch.OTA_FIGURES)


@pytest.mark.parametrize("line", ["error: 3 checks of the charge runs failed", "Error: argument out of range for divide"])
def test_reported_error_fails(line):
    print(f"log reports '{line}'")
    text = (CASES / "charges.log").read_text() + line + "\n"
    with pytest.raises(mismatch.BenchError, match="reported"):
        mismatch.printed_values(text, mismatch.CAPACITANCES)


def test_transient_operating_point_fails():
    print("operating point that fell back to a transient one")
    text = "Note: Transient op started\nNote: Transient op finished successfully\n" + (CASES / "ota_gain.log").read_text()
    with pytest.raises(mismatch.BenchError, match="transient"):
        mismatch.printed_values(text, mismatch.OTA_FIGURES)


# Figures

MODEL_CASES = Path(__file__).parent / "cases" / "model"


def block_figures():
    """Ideal charges of 53 fF units, and the other blocks from the model bench's tt logs."""
    blocks = {name: modelbench.block_figures(name, (MODEL_CASES / f"{name}.log").read_text())
              for name in modelbench.DECKS if name != "charges"}
    blocks["charges"] = read_case("charges.log", mismatch.CHARGE_FIGURES)
    return blocks


@pytest.fixture
def fixed_notches(monkeypatch):
    """Fixed notches in place of the 20 time-domain runs a sample takes, for tests of the gain alone."""
    monkeypatch.setattr(model, "notch_db", lambda parameters: {case.name: 90.0 for case in model.RIPPLE_CASES})
    monkeypatch.setattr(model, "sweep", lambda parameters: (85.0, 328.125))


def finite_gain_error(a0_db):
    """First-order DC gain error of OTA1's finite gain: K6 (K1 + K4 + K_inj1) / (a0 K4 K5)."""
    c = model.Coefficients.ideal()
    return c.k6 * (c.k1 + c.k4 + c.inj1) / (10 ** (a0_db / 20) * c.k4 * c.k5)


def test_case_figures():
    # 70 dB in both OTAs takes 0.195% off the ideal gain of 5; a gain read as power (10^(dB/10)) would take
    # 0.006%. The tt block logs add the input loss and +0.0865% of hold charge.
    print("figures of the case logs")
    blocks = block_figures()
    _, ota = case_figures()
    results = mismatch.figures(blocks, ota)
    corner = modelbench.parameters(blocks, a0_second_db=70.0)
    expected = 5 * (1 - finite_gain_error(70.0)) * (1 - model.input_loss(corner)) * 1.00086525
    assert results["gain"] == pytest.approx(expected, rel=5e-5)
    assert results["input_loss_pct"] == pytest.approx(0.21, abs=0.01)
    coefficients = model.Coefficients.from_capacitances(blocks["charges"])
    assert results["atten_strobe_db"] == pytest.approx(model.attenuation_db(coefficients, 10 ** 3.5), abs=1e-3)
    notches = [results[f"model_atten_{case.name}_db"] for case in model.RIPPLE_CASES]
    assert results["atten_db"] == min(notches + [results["model_sweep_atten_db"]])
    assert 0 <= results["model_sweep_phase_ns"] < 750
    assert results["k1_instant_ns"] == pytest.approx(-4.80954, abs=1e-5)
    assert results["k3_instant_ns"] == pytest.approx(-4.91415, abs=1e-5)


@pytest.mark.parametrize("cases, sweep, worst", [(80.0, (70.0, 328.125), 70.0), (70.0, (80.0, 328.125), 70.0)])
def test_attenuation_is_the_worst_of_cases_and_sweep(monkeypatch, cases, sweep, worst):
    print(f"ripple cases at {cases} dB against a sweep of {sweep}")
    monkeypatch.setattr(model, "notch_db", lambda parameters: {case.name: cases for case in model.RIPPLE_CASES})
    monkeypatch.setattr(model, "sweep", lambda parameters: sweep)
    results = mismatch.figures(block_figures(), case_figures()[1])
    assert results["atten_db"] == worst
    assert results["model_sweep_phase_ns"] == 328.125


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_gain_follows_ota1(first, second, fixed_notches):
    # OTA1's gain sets the DC gain error: 0.617% at 60 dB and 0.062% at 80 dB; OTA2's acts to second order
    print(f"OTA1 at {first} dB, OTA2 at {second} dB")
    blocks = block_figures()
    _, ota = case_figures()
    ota.update(a0_first_db=first, a0_second_db=second)
    reference = mismatch.figures(blocks, {**ota, "a0_first_db": 160.0, "a0_second_db": 160.0})["gain"]
    gain = mismatch.figures(blocks, ota)["gain"]
    assert 1 - gain / reference == pytest.approx(finite_gain_error(first), rel=0.02)


def test_ota_gains_keep_their_order():
    print("OTA gains in order")
    assert mismatch.ota_gains({"first_cm_mv": 1.0, "second_cm_mv": -1.0, "a0_first_db": 66.0, "a0_second_db": 77.0}) == (66.0, 77.0)


@pytest.mark.parametrize("side", ["p", "n"])
def test_k4_side_lowers_gain(side, fixed_notches):
    # 2% more K4 on one side is 1% on the differential path, whichever side it is. The finite-gain term also
    # follows K4, so the ratio holds to 1e-4 only.
    print(f"K4 2% larger on side {side}")
    blocks = block_figures()
    _, ota = case_figures()
    reference = mismatch.figures(blocks, ota)["gain"]
    blocks["charges"][f"k4{side}_ff"] *= 1.02
    assert mismatch.figures(blocks, ota)["gain"] == pytest.approx(reference / 1.01, rel=1e-4)


def test_wrong_common_mode_fails():
    print("OTA output common mode 80 mV off")
    _, ota = case_figures()
    ota["second_cm_mv"] = -80.0
    with pytest.raises(mismatch.BenchError, match="second_cm_mv"):
        mismatch.figures(block_figures(), ota)


def test_negative_capacitance_fails():
    # A branch wired with the wrong crossing prints a negative capacitance
    print("negative K3")
    blocks = block_figures()
    _, ota = case_figures()
    blocks["charges"]["k3p_ff"] = -371.0
    with pytest.raises(model.ModelError, match="k3p_ff"):
        mismatch.figures(blocks, ota)


# Command

def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs the given shell lines."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def signoff_environment(monkeypatch, folder):
    """The variables of a sign-off run, with a stand-in for its cells: one empty subcircuit of each name."""
    cells = folder / "cells.spice"
    cells.write_text("".join(f".subckt {name} a b\n.ends {name}\n"
                             for name in ("core", "ota_amp", "cmfb", "nogen", "aa_filter", "bias", "inject")))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    header = folder / "header.spice"
    header.write_text("* slow_cold sample 1\n.param MC_MM_SWITCH=1\n.option seed=1\n.temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    (folder / "run").mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))


COMMAND_LOGS = (f'case "$2" in charges.sp) cat {CASES}/charges.log;; ota_gain.sp) cat {CASES}/ota_gain.log;; '
                f'*) cat {MODEL_CASES}/"${{2%.sp}}".log;; esac')


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    print("command with every block log")
    fake_ngspice(tmp_path, COMMAND_LOGS)
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 0
    printed = mismatch.printed_values(capsys.readouterr().out, ["gain", "atten_db", "k1_k4", "k3p_period_ff",
                                                                "k1_instant_ns", "model_sweep_atten_db"])
    assert printed["gain"] == pytest.approx(mismatch.figures(block_figures(), case_figures()[1])["gain"], rel=1e-6)
    assert printed["k3p_period_ff"] == 371.0
    assert printed["atten_db"] <= printed["model_sweep_atten_db"]
    assert (tmp_path / "run" / "charges.sp").read_text().startswith("* blellip core branch charges\n")
    assert (tmp_path / "run" / "charges.log").is_file()
    assert (tmp_path / "run" / "skew.sp").read_text().startswith("* blellip sampling instants of K1 and K3\n")
    assert (tmp_path / "run" / "skew.log").is_file()


def test_command_fails_on_a_garbled_skew_log(tmp_path, monkeypatch, capsys):
    print("command whose skew deck prints a garbled figure")
    line = next(line for line in (MODEL_CASES / "skew.log").read_text().splitlines() if line.startswith("ramp_ns"))
    (tmp_path / "skew.log.case").write_text((MODEL_CASES / "skew.log").read_text().replace(line, "ramp_ns = 1x50"))
    fake_ngspice(tmp_path, f'[ "$2" = skew.sp ] && exec cat {tmp_path}/skew.log.case\n' + COMMAND_LOGS)
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 1
    assert "error: mismatch: skew: unparsed value of ramp_ns" in capsys.readouterr().out


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("command with ngspice stopping on an error")
    fake_ngspice(tmp_path, f"cat {CASES}/charges.log; exit 1")
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 1
    assert "error: mismatch: ngspice stopped with code 1" in capsys.readouterr().out


def test_command_fails_without_environment(monkeypatch, capsys):
    print("command outside sign-off")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert mismatch.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().out


# Nominal block figures shared between the seeds

def test_nominal_header_switches_mismatch_off(tmp_path):
    print("nominal header from a sample's")
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold sample 7\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=7\n")
    text = mismatch.nominal_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0\n" in text and "MC_MM_SWITCH=1" not in text
    assert ".param MC_PR_SWITCH=0\n" in text and ".option seed=7\n" in text


@pytest.mark.parametrize("text", ["* no switch\n.temp 27\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n"])
def test_header_without_one_mismatch_switch_fails(tmp_path, text):
    print(f"header {text!r}")
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(mismatch.BenchError, match="MC_MM_SWITCH"):
        mismatch.nominal_header(header, tmp_path)


def test_seeds_split_the_decks():
    print("seeded and nominal decks")
    assert set(mismatch.SEEDED) | set(mismatch.NOMINAL) == set(modelbench.DECKS)
    assert not set(mismatch.SEEDED) & set(mismatch.NOMINAL)
    assert "charges" in mismatch.SEEDED and "skew" in mismatch.SEEDED and "nogen" in mismatch.NOMINAL


def test_nominal_decks_run_without_mismatch(tmp_path, monkeypatch, capsys):
    print("command: nominal decks on the nominal header, seeded decks on the sample's")
    fake_ngspice(tmp_path, COMMAND_LOGS)
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 0
    run = tmp_path / "run"
    for name in mismatch.NOMINAL:
        assert f".include {run / 'nominal_header.spice'}\n" in (run / modelbench.DECKS[name][0].name).read_text()
    for name in mismatch.SEEDED:
        assert f".include {tmp_path / 'header.spice'}\n" in (run / modelbench.DECKS[name][0].name).read_text()
    assert (run / "ota_gain.sp").read_text().count(str(tmp_path / "header.spice")) == 1


def test_second_seed_reads_the_nominal_figures(tmp_path, monkeypatch, capsys):
    # The second seed's ngspice fails on every nominal deck, so it passes only by reading the first seed's figures
    print("two seeds: the second reads the nominal figures of the first")
    fake_ngspice(tmp_path, COMMAND_LOGS)
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 0
    first = capsys.readouterr().out.split("\n", 1)[1]
    nominal = "|".join(modelbench.DECKS[name][0].name for name in mismatch.NOMINAL)
    fake_ngspice(tmp_path, f'case "$2" in {nominal}) exit 1;; esac\n' + COMMAND_LOGS)
    (tmp_path / "second").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "second"))
    assert mismatch.main() == 0
    assert capsys.readouterr().out == first
    assert not (tmp_path / "second" / "nogen.sp").exists()


def test_other_corner_runs_its_own_nominal_decks(tmp_path, monkeypatch, capsys):
    print("two runs with different temperatures: the second runs its nominal decks")
    fake_ngspice(tmp_path, COMMAND_LOGS)
    signoff_environment(monkeypatch, tmp_path)
    assert mismatch.main() == 0
    capsys.readouterr()
    nominal = "|".join(modelbench.DECKS[name][0].name for name in mismatch.NOMINAL)
    fake_ngspice(tmp_path, f'case "$2" in {nominal}) exit 1;; esac\n' + COMMAND_LOGS)
    header = tmp_path / "hot.spice"
    header.write_text("* fast_hot sample 1\n.param MC_MM_SWITCH=1\n.option seed=1\n.temp 125\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    (tmp_path / "hot").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "hot"))
    assert mismatch.main() == 1
    assert "ngspice stopped with code 1" in capsys.readouterr().out
