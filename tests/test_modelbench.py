"""Model bench: decks, log reading and figures"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from blellip import charges, decks, model, modelbench, skew

CASES = Path(__file__).parent / "cases" / "model"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
CELLS = ["core", "ota_amp", "cmfb", "nogen", "aa_filter", "bias", "inject"]


def case_log(name):
    return (CASES / ("charges_k3.log" if name == "charges" else f"{name}.log")).read_text()


def case_figures():
    return {name: modelbench.block_figures(name, case_log(name)) for name in modelbench.DECKS}


def cells_file(folder):
    """A stand-in for the sign-off cells: one empty subcircuit of each name."""
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in CELLS))
    return path


# Decks

def test_step_deck_takes_the_fixture_in_line():
    print("step deck with its fixture")
    text = decks.deck_text(BENCHES / "step.sp", "h.spice", "c.spice")
    assert text.splitlines()[0] == "* blellip step response"
    assert "xdut inp inn outp outn vref clk test inj vdd 0 blellip" in text
    assert ".include fixture.spice" not in text and "../circuits/" not in text


def test_step_deck_gets_the_blocks_that_the_cells_lack(tmp_path):
    print("blocks of the step deck outside the cells")
    blocks = decks.missing_blocks(BENCHES / "step.sp", cells_file(tmp_path))
    names = [line.split()[1] for line in blocks.splitlines() if line.lower().startswith(".subckt")]
    assert "blellip" in names and "ota" in names and "tgate" in names
    assert not set(names) & set(CELLS)


def test_switch_deck_gets_its_gate(tmp_path):
    print("switch deck: the gate comes from the schematic")
    text = decks.deck_text(BENCHES / "switch.sp", "h", "c", decks.missing_blocks(BENCHES / "switch.sp", cells_file(tmp_path)))
    assert ".subckt tgate" in text and ".subckt core" not in text


def test_missing_netlist_fails(tmp_path):
    print("cells file missing")
    with pytest.raises(decks.BenchError, match="missing"):
        decks.missing_blocks(BENCHES / "step.sp", tmp_path / "none.spice")


# Logs

def test_case_parameters():
    # tt, extracted core: unit = (6564.3 + 6564.6)/(2 C_A units) fF; node = 1/(2 pi 593.26 kHz x 1303.85 ohm) - 1.666 pF;
    # phase = 375 - 7.06 ns; hold ratio = 1 + 0.08655%
    print("parameters of the case logs")
    corner = modelbench.parameters(case_figures())
    assert corner.unit_ff == pytest.approx((6564.3176 + 6564.6367) / (2 * model.UNITS["ca"]), abs=1e-3)
    assert corner.node_pf == pytest.approx(1e12 / (2 * math.pi * 593.2584e3 * 1303.849) - 1.666044, rel=1e-5)
    assert corner.node_pf == pytest.approx(204.09, abs=0.01)
    assert corner.phase_ns == pytest.approx(367.94, abs=0.01)
    assert corner.hold_ratio == pytest.approx(1.0008655, rel=1e-9)
    assert corner.a0_db == pytest.approx(78.12775)
    assert corner.gbw_mhz == pytest.approx(15.36166)
    assert corner.ron_kohm == pytest.approx(0.9624747, rel=1e-6)


def test_case_edges_and_k3_terms():
    # PHI2 rises at 1.521051 us after the clock's edge at 1.5105 us; PHI2E and PHI2 fall at 1.886135 and
    # 1.888994 us after the falling edge at 1.8855 us. K3 takes 778.918 fF in phi1 and 766.070 fF over the period
    # against C_B of 13888.90 fF, and 30.457 fF before PHI2 falls.
    print("switch instants and K3's terms of the case logs")
    corner = modelbench.parameters(case_figures())
    assert corner.hold_close_ns == pytest.approx(10.551, abs=1e-6)
    assert corner.s2_ns == pytest.approx(375.635, abs=1e-6)
    assert corner.hold_open_ns == pytest.approx(378.494, abs=1e-6)
    assert corner.coefficients.s2_path == pytest.approx((778.91797 - 766.06984) / 13888.90353, rel=1e-6)
    assert corner.coefficients.feedthrough == pytest.approx(30.457482 / 13888.90353, rel=1e-6)


def test_case_instants():
    # The skew log of a tt run gives K1 at -4.80954 ns and K3 at -4.91415 ns with both inputs moving
    print("sampling instants of the skew log")
    corner = modelbench.parameters(case_figures())
    assert corner.k1_instant_ns == pytest.approx(-4.80954, abs=1e-5)
    assert corner.k3_instant_ns == pytest.approx(-4.91415, abs=1e-5)


def test_case_results():
    # The step of the tt run gave 4.98068
    print("figures of the case logs")
    values = modelbench.results(modelbench.parameters(case_figures()), 4.98068)
    assert values["model_gain"] == pytest.approx(4.98891, abs=1e-4)
    assert values["gain_error_pct"] == pytest.approx(100 * (values["model_gain"] / 4.98068 - 1), rel=1e-9)
    assert values["f3db_khz"] == pytest.approx(14.961, abs=0.005)
    assert values["peaking_db"] == 0.0
    assert values["input_loss_pct"] == pytest.approx(0.2185, abs=1e-3)
    assert values["k1_k3_skew_ns"] == pytest.approx(0.1046, abs=1e-4)
    notches = [values[f"model_atten_{case.name}_db"] for case in model.RIPPLE_CASES]
    assert values["model_atten_db"] == min(notches + [values["model_sweep_atten_db"]])
    assert 0 <= values["model_sweep_phase_ns"] < 750
    assert 65 < values["model_atten_strobe_edge_db"] < 80
    assert "notch_error_db" not in values


@pytest.mark.parametrize("step_gain", [4.9, 5.1])
def test_gain_error_is_a_magnitude(step_gain):
    print(f"step gain {step_gain}, on either side of the model")
    values = modelbench.results(modelbench.parameters(case_figures()), step_gain)
    assert values["gain_error_pct"] == pytest.approx(100 * abs(values["model_gain"] - step_gain) / step_gain, rel=1e-9)
    assert values["gain_error_pct"] > 1.5


def test_ota_gain_printed_twice_counts_once():
    # The OTA deck's meas line and its print both carry a0_db
    print("a0_db from a measure and a print")
    text = (CASES / "ota.log").read_text()
    assert text.count("a0_db ") + text.count("a0_db=") >= 2
    assert decks.printed_values(text, ["a0_db"])["a0_db"] == pytest.approx(78.12775)


def test_missing_figure_fails():
    print("phase_loss_ns missing from the clock log")
    text = (CASES / "nogen.log").read_text().replace("phase_loss_ns", "phase_loss")
    with pytest.raises(decks.BenchError, match="phase_loss_ns"):
        decks.printed_values(text, ["phase_loss_ns"])


def test_garbled_figure_fails():
    print("garbled f3db_khz")
    text = (CASES / "aa.log").read_text().replace("f3db_khz = 5.9325840000e+02", "f3db_khz = 5.93258x0e+02")
    with pytest.raises(decks.BenchError, match="unparsed value of f3db_khz"):
        decks.printed_values(text, ["f3db_khz"])


def test_disagreeing_repeat_fails():
    print("a0_db printed twice with different values")
    text = (CASES / "ota.log").read_text().replace("a0_db = 7.8127750000e+01", "a0_db = 7.9e+01")
    with pytest.raises(decks.BenchError, match="2 times with different values"):
        decks.printed_values(text, ["a0_db"])


def test_clock_error_fails():
    print("clock deck reports failed measures")
    text = (CASES / "nogen.log").read_text() + "error: 2 measures failed\n"
    with pytest.raises(decks.BenchError, match="reported"):
        decks.printed_values(text, ["phase_loss_ns"])


def test_off_common_mode_fails():
    print("OTA output common mode 80 mV off")
    figures = case_figures()
    figures["ota"]["vocm_mv"] = 80.0
    with pytest.raises(decks.BenchError, match="common mode"):
        modelbench.parameters(figures)


def test_phase_loss_beyond_half_period_fails():
    print("phase loss of 400 ns")
    figures = case_figures()
    figures["nogen"]["phase_loss_ns"] = 400.0
    with pytest.raises(model.ModelError, match="phase_ns"):
        modelbench.parameters(figures)


# Command

def step_record(path, gain):
    """A step record as the step deck writes it: the output moves to gain times the 40 mV step over 200 us."""
    time = np.arange(0, 200e-6, 25e-9)
    clock = np.where((time % model.PERIOD) >= 0.5 * model.PERIOD, 1.8, 0.0)
    source = np.where(time > 100e-6, 0.04, 0.0)
    output = np.where(time > 100e-6, gain * 0.04 * (1 - np.exp(-(time - 100e-6) / 10e-6)), 0.0)
    rows = np.column_stack([time, output, clock, np.full(time.size, 0.9), source])
    lines = [" time vout v(clk) vcm vin"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ripple_record(path, atten_db):
    """A ripple record: -40 mV of DC and a 20 mV tone at fclk/8, and an output of gain 5 with the tone atten_db
    below it."""
    time = np.arange(0, 172.5e-6, 25e-9)
    clock = np.where((time % model.PERIOD) >= 0.5 * model.PERIOD, 1.8, 0.0)
    tone = np.sin(2 * math.pi * model.RIPPLE * time)
    source = -0.04 + 0.02 * tone
    output = 5 * (-0.04 + 0.02 * 10 ** (-atten_db / 20) * tone)
    rows = np.column_stack([time, output, clock, source])
    lines = [" time vout v(clk) vin"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs the given shell lines."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def signoff_environment(monkeypatch, folder):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    header = folder / "header.spice"
    header.write_text("* slow_cold sample 1\n.param MC_MM_SWITCH=1\n.option seed=1\n.temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells_file(folder)))
    (folder / "run").mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))


def logs(folder, step=True, ripple=True, charges="charges_k3.log"):
    """Shell lines that answer each deck with its case log, and the step and ripple decks with records."""
    step_record(folder / "step_record.txt", 4.95)
    ripple_record(folder / "ripple_record.txt", 75.0)
    answers = {"charges.sp": f"cat {CASES}/{charges}",
               "step.sp": f"cp {folder}/step_record.txt step.txt" if step else "echo no record",
               "ripple.sp": f"cp {folder}/ripple_record.txt ripple.txt" if ripple else "echo no record"}
    cases = "".join(f"{deck}) {answer};; " for deck, answer in answers.items())
    return f'case "$2" in {cases}*) cat {CASES}/"${{2%.sp}}".log;; esac'


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    # The step record settles near 4.95 x 40 mV, and the model of the case logs gives 4.98891
    print("command without a ripple case: every log and a step record")
    fake_ngspice(tmp_path, logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 0
    names = ["f3db_khz", "peaking_db", "gain_error_pct", "step_gain", "model_gain", "model_atten_db",
             "model_sweep_atten_db", "model_sweep_phase_ns", "k1_instant_ns", "k3_instant_ns", "zero_error_pct"]
    out = capsys.readouterr().out
    printed = decks.printed_values(out, names)
    assert printed["step_gain"] == pytest.approx(4.95, rel=1e-3)
    assert printed["model_gain"] == pytest.approx(4.98891, abs=1e-4)
    assert printed["gain_error_pct"] == pytest.approx(100 * (printed["model_gain"] / printed["step_gain"] - 1), rel=1e-4)
    assert printed["f3db_khz"] == pytest.approx(14.961, abs=0.005)
    assert printed["k1_instant_ns"] == pytest.approx(-4.8095, abs=1e-4)
    assert (tmp_path / "run" / "step.sp").read_text().startswith("* blellip step response\n")
    assert (tmp_path / "run" / "skew.sp").read_text().startswith("* blellip sampling instants of K1 and K3\n")
    assert "foreach side 0\n" in (tmp_path / "run" / "skew.sp").read_text()
    assert not (tmp_path / "run" / "ripple.sp").exists()
    assert "notch_error_db" not in out


@pytest.mark.parametrize("case", [0, 1, 2, 3])
def test_case_command_prints_the_notch(tmp_path, monkeypatch, capsys, case):
    # The ripple record holds 75 dB, whatever the case
    name = model.RIPPLE_CASES[case].name
    print(f"command with ripple case {case} ({name}): every log and a ripple record")
    fake_ngspice(tmp_path, logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_RIPPLE_CASE", str(case))
    assert modelbench.main() == 0
    out = capsys.readouterr().out
    printed = decks.printed_values(out, ["notch_error_db", "model_less_ripple_db", f"ripple_atten_{name}_db",
                                         f"model_atten_{name}_db", "ripple_case"])
    assert printed[f"ripple_atten_{name}_db"] == pytest.approx(75.0, abs=1e-3)
    assert printed["model_less_ripple_db"] == pytest.approx(printed[f"model_atten_{name}_db"] - 75.0, abs=1e-4)
    assert printed["notch_error_db"] == pytest.approx(abs(printed["model_less_ripple_db"]), abs=1e-6)
    assert printed["ripple_case"] == case
    assert f".param ripple_case={case}\n" in (tmp_path / "run" / "ripple.sp").read_text()
    assert not (tmp_path / "run" / "step.sp").exists()
    assert "gain_error_pct" not in out and "f3db_khz" not in out


@pytest.mark.parametrize("word", ["x", "4", "-1", "1.5", ""])
def test_garbled_ripple_case_fails(tmp_path, monkeypatch, capsys, word):
    print(f"ripple case '{word}'")
    fake_ngspice(tmp_path, logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_RIPPLE_CASE", word)
    assert modelbench.main() == 1
    assert "error: model: SIGNOFF_RIPPLE_CASE" in capsys.readouterr().out
    assert not (tmp_path / "run" / "charges.sp").exists()


def test_ripple_case_as_signoff_gives_it(monkeypatch):
    print("ripple case written as an integer or a float")
    for word, case in (("3", 3), ("0", 0), ("2.0", 2)):
        monkeypatch.setenv("SIGNOFF_RIPPLE_CASE", word)
        assert modelbench.ripple_case() == case
    monkeypatch.delenv("SIGNOFF_RIPPLE_CASE")
    assert modelbench.ripple_case() is None


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("command with ngspice stopping on the hold deck")
    fake_ngspice(tmp_path, logs(tmp_path) + '\n[ "$2" = hold.sp ] && exit 1\nexit 0')
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 1
    assert "error: model: ngspice stopped with code 1 on hold.sp" in capsys.readouterr().out


def test_command_fails_without_step_record(tmp_path, monkeypatch, capsys):
    print("command whose step run writes no record")
    fake_ngspice(tmp_path, logs(tmp_path, step=False))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 1
    assert "error: model: step:" in capsys.readouterr().out


def test_command_fails_without_ripple_record(tmp_path, monkeypatch, capsys):
    print("command with ripple case 3 whose ripple run writes no record")
    fake_ngspice(tmp_path, logs(tmp_path, ripple=False))
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_RIPPLE_CASE", "3")
    assert modelbench.main() == 1
    assert "error: model: ripple:" in capsys.readouterr().out


def test_command_fails_without_k3_terms(tmp_path, monkeypatch, capsys):
    # A charges bench that prints K3 from a mid-phi2 step alone can't give the held output
    print("command with a charges log that lacks K3's period and phi2 figures")
    fake_ngspice(tmp_path, logs(tmp_path, charges="charges.log"))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 1
    assert "error: model: charges: no line 'k3p_period_ff = number' was printed" in capsys.readouterr().out


def test_command_fails_without_skew_figures(tmp_path, monkeypatch, capsys):
    print("command whose skew deck stops before its last ramp")
    text = "\n".join(line for line in case_log("skew").splitlines() if not line.startswith("ramp_int1_n_0"))
    (tmp_path / "skew.log.case").write_text(text + "\n")
    fake_ngspice(tmp_path, f'[ "$2" = skew.sp ] && exec cat {tmp_path}/skew.log.case\n' + logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 1
    assert "error: model: skew: no line 'ramp_int1_n_0 = number' was printed" in capsys.readouterr().out


def test_command_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    print("command with a garbled switch log")
    (tmp_path / "switch.log.case").write_text("ron_kohm = 0.9x6\n")
    fake_ngspice(tmp_path, f'[ "$2" = switch.sp ] && exec cat {tmp_path}/switch.log.case\n' + logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 1
    assert "error: model: switch: unparsed value of ron_kohm" in capsys.readouterr().out


def test_command_fails_without_environment(monkeypatch, capsys):
    print("command outside sign-off")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().out


# Switch instants

def test_clock_deck_matches_the_edge_reading():
    # The edges are read against the clock deck's own source: 10 ns delay and 1 ns edges
    print("clock deck's source")
    assert "vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 374n 750n)" in (BENCHES / "nogen.sp").read_text()
    assert modelbench.NOGEN_CLOCK_RISE_NS == 10.5


def test_edges_moving_between_periods_fail():
    print("PHI2 falling 0.2 ns later in the last period")
    text = case_log("nogen").replace("phi2_fall           =  3.388994e-06", "phi2_fall           =  3.389194e-06")
    with pytest.raises(decks.BenchError, match="phi2_fall moves by 0.200 ns"):
        modelbench.block_figures("nogen", text)


def test_missing_edge_fails():
    print("clock log without PHI2E's fall")
    text = "\n".join(line for line in case_log("nogen").splitlines() if not line.startswith("phi2e_fall"))
    with pytest.raises(decks.BenchError, match="nogen: the clock log has no measure phi2e_fall"):
        modelbench.block_figures("nogen", text)


def test_garbled_edge_fails():
    print("garbled PHI2 rise")
    line = next(line for line in case_log("nogen").splitlines() if line.startswith("phi2_rise"))
    text = case_log("nogen").replace(line, line[:-4] + "x" + line[-3:])
    with pytest.raises(decks.BenchError, match="unparsed value of phi2_rise"):
        modelbench.block_figures("nogen", text)


# Skew log

def test_skew_log_gives_the_instants():
    print("skew log read as the skew bench's post script reads it")
    figures = modelbench.block_figures("skew", case_log("skew"))
    assert figures == skew.both_instants(decks.printed_values(case_log("skew"), skew.BOTH_NAMES))
    assert figures["k1_instant_ns"] == pytest.approx(-4.80954, abs=1e-5)
    assert figures["k3_instant_ns"] == pytest.approx(-4.91415, abs=1e-5)


def test_garbled_skew_log_fails():
    print("garbled skew log")
    line = next(line for line in case_log("skew").splitlines() if line.startswith("step_int1_p_0"))
    text = case_log("skew").replace(line, "step_int1_p_0 = 9.4x2e-01")
    with pytest.raises(decks.BenchError, match="skew: unparsed value of step_int1_p_0"):
        modelbench.block_figures("skew", text)


def test_instant_after_the_hold_closes_fails():
    print("K3's instant after PHI2 rises")
    figures = case_figures()
    figures["skew"]["k3_instant_ns"] = 30.0
    with pytest.raises(model.ModelError, match="before K3 samples at 30 ns"):
        modelbench.parameters(figures)


# Zero against the core's row

def test_zero_agrees_with_the_charges_row():
    # Both take K3's phi1 charge with the S2 path. The core's row takes the S2 node's sample half a period after
    # K3's, and the model PHI2E's fall after K3's instant, 380.7 ns at tt. With this log's S2 path of 1.65% of K3
    # the 5.7 ns between them move the zero by 0.007%; the phi1 charge alone would put it 0.44% lower.
    print("model's zero against the charges figure of the same log")
    corner = modelbench.parameters(case_figures())
    values = charges.figures(decks.printed_values(case_log("charges"), charges.NAMES))
    same_delay = model.zero_frequency(corner.coefficients, s2_delay=model.PERIOD / 2)
    assert 100 * (same_delay / model.RIPPLE - 1) == pytest.approx(values["zero_error_pct"], abs=1e-9)
    model_zero = modelbench.corner_figures(corner)["zero_error_pct"]
    assert model_zero == pytest.approx(values["zero_error_pct"], abs=0.01)
    phi1 = 100 * (model.zero_frequency(corner.coefficients) / model.RIPPLE - 1)
    assert model_zero - phi1 == pytest.approx(0.44, abs=0.01)


# Block figures shared between the runs of one corner

def key_files(folder, header_text, cells_text=".subckt core a b\n.ends core\n"):
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text)
    cells.write_text(cells_text)
    return header, cells


def test_key_ignores_run_only_lines(tmp_path):
    print("corner key: comments, ripple case and seed left out")
    first = modelbench.corner_key(*key_files(tmp_path, "* tt\n.temp 27\n.param ripple_case=0\n.option seed=1\n"),
                                  modelbench.DECKS)
    second = modelbench.corner_key(*key_files(tmp_path, "* tt ripple_case=3\n.temp 27\n.param ripple_case=3\n"),
                                   modelbench.DECKS)
    assert first == second


@pytest.mark.parametrize("header_text, cells_text", [
    ("* tt\n.temp 125\n", ".subckt core a b\n.ends core\n"),
    ("* tt\n.temp 27\n.param MC_MM_SWITCH=1\n", ".subckt core a b\n.ends core\n"),
    ("* tt\n.temp 27\n", ".subckt core a b c\n.ends core\n")])
def test_key_follows_the_inputs(tmp_path, header_text, cells_text):
    print(f"corner key against a changed input: {header_text!r} {cells_text!r}")
    base = modelbench.corner_key(*key_files(tmp_path, "* tt\n.temp 27\n"), modelbench.DECKS)
    assert modelbench.corner_key(*key_files(tmp_path, header_text, cells_text), modelbench.DECKS) != base
    assert modelbench.corner_key(*key_files(tmp_path, "* tt\n.temp 27\n"), ["charges"]) != base


def test_key_without_header_fails(tmp_path):
    print("corner key without a header")
    with pytest.raises(decks.BenchError, match="missing"):
        modelbench.corner_key(tmp_path / "none.spice", key_files(tmp_path, "")[1], modelbench.DECKS)


def test_store_is_claimed_once(tmp_path):
    print("shared store: the first run claims it")
    header, cells = key_files(tmp_path, "* tt\n.temp 27\n")
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    path, first = modelbench.shared_store(header, cells, tmp_path / "a", modelbench.DECKS)
    again, second = modelbench.shared_store(header, cells, tmp_path / "b", modelbench.DECKS)
    assert first and not second and path == again
    assert path.parent == tmp_path / modelbench.SHARED_FOLDER


def test_shared_figures_kept_and_read_back(tmp_path):
    print("shared figures: computed once, read back exactly")
    path = tmp_path / "key.json"
    figures = {"nogen": {"phase_loss_ns": 7.16, "s2_ns": 371.1234567890123}}
    calls = []

    def compute():
        calls.append(1)
        return figures

    assert modelbench.shared_blocks(path, compute, tmp_path / "tt", "test") == figures
    assert modelbench.shared_blocks(path, compute, tmp_path / "tt_ripple_case_0", "test") == figures
    assert len(calls) == 1
    assert not list(tmp_path.glob("*.part"))


def test_case_run_reads_the_corner_figures(tmp_path, monkeypatch, capsys):
    # The case run's ngspice fails on every block deck, so it passes only by reading the step run's figures
    print("step run then ripple case run of one corner: the case run reads the block figures")
    fake_ngspice(tmp_path, logs(tmp_path))
    signoff_environment(monkeypatch, tmp_path)
    assert modelbench.main() == 0
    step_out = capsys.readouterr().out
    blocks = "|".join(deck.name for deck, _ in modelbench.DECKS.values())
    fake_ngspice(tmp_path, f'case "$2" in {blocks}) exit 1;; esac\n' + logs(tmp_path))
    (tmp_path / "case").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "case"))
    monkeypatch.setenv("SIGNOFF_RIPPLE_CASE", "3")
    assert modelbench.main() == 0
    names = ["k1_instant_ns", "k3_instant_ns", "zero_error_pct", "phase_ns", "input_loss_pct"]
    case_out = capsys.readouterr().out
    assert decks.printed_values(case_out, names) == decks.printed_values(step_out, names)
    assert decks.printed_values(case_out, ["ripple_atten_db"])["ripple_atten_db"] == pytest.approx(75.0, abs=1e-3)
    assert not (tmp_path / "case" / "charges.sp").exists()
