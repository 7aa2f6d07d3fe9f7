"""Crossings table from signoff's output"""

import importlib.util
import tomllib
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "crossings"
SPEC = importlib.util.spec_from_file_location("crossings", HERE.parent / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

CORNER = "ss_1v62_m40c_rclow"
NAMES = [crossing["name"] for crossing in crossings.CROSSINGS]


def project():
    return crossings.load_toml(CASES / "project.toml"), crossings.load_toml(CASES / "limits.toml")


# Configuration

def test_crossings_cover_the_four_corners():
    found = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in crossings.CROSSINGS}
    assert found == {("ff", 1.62, 125, "low", "low"), ("ss", 1.62, 125, "high", "high"),
                     ("ss", 1.62, -40, "low", "low"), ("ff", 1.98, -40, "high", "high")}


def test_config_keeps_the_rows_of_the_chosen_benches():
    config = crossings.crossing_config(*project(), ["switch", "step"])
    assert config["kind"] == "models" and config["kit"] == "sky130"
    assert "include" not in config
    assert [corner["name"] for corner in config["corner"]] == NAMES
    assert [bench["name"] for bench in config["bench"]] == ["switch", "step"]
    assert [row["name"] for row in config["spec"]] == ["gain", "step_delay", "switch_ron"]
    assert config["spec"][1]["stretch"] is True
    assert "about" not in config["spec"][2]


def test_config_reads_back_as_written():
    config = crossings.crossing_config(*project(), ["switch", "step"])
    assert tomllib.loads(crossings.to_toml(config)) == config


def test_config_needs_every_chosen_bench():
    with pytest.raises(crossings.CrossingError, match="no bench hold"):
        crossings.crossing_config(*project(), ["switch", "hold"])


def test_config_needs_the_kind():
    own, limits = project()
    del limits["kind"]
    with pytest.raises(crossings.CrossingError, match="no kind"):
        crossings.crossing_config(own, limits, ["switch"])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.load_toml(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[bench]\nname = 'x'\n")
    with pytest.raises(crossings.CrossingError):
        crossings.load_toml(path)


def test_core_view_follows_the_layout_key():
    own, _ = project()
    assert crossings.core_view(own) == "schematic"
    own["cell"][0]["layout"] = "build/core/core.gds"
    assert crossings.core_view(own) == "extracted layout"
    with pytest.raises(crossings.CrossingError):
        crossings.core_view({"cell": [{"name": "ota_amp"}]})


# Figures

def test_summary_gives_figures_and_failures():
    found = crossings.parse_summary((CASES / "summary.txt").read_text(), ["switch", "loop", "step"], CORNER)
    assert found["switch"] == ({"ron_max": "3.4086", "ron_kohm": "3.4086"}, None)
    assert found["loop"] == ({"pm_deg": "58.2..77.4", "fc_mhz": "1.5..12.1"}, None)
    assert found["step"][0] == {}
    assert found["step"][1].startswith("ngspice: Error: argument out of range")


def test_summary_without_a_bench_fails():
    with pytest.raises(crossings.CrossingError, match="no line for bench aa"):
        crossings.parse_summary((CASES / "summary.txt").read_text(), ["switch", "aa"], CORNER)


def test_summary_of_another_corner_fails():
    with pytest.raises(crossings.CrossingError, match="names corner"):
        crossings.parse_summary((CASES / "summary.txt").read_text(), ["switch"], "ff_1v98_m40c_rchigh")


def test_summary_with_a_repeated_bench_fails():
    text = (CASES / "summary.txt").read_text() + f"switch {CORNER}: ron_kohm=9\n"
    with pytest.raises(crossings.CrossingError, match="two lines"):
        crossings.parse_summary(text, ["switch"], CORNER)


def test_summary_line_with_a_stray_word_is_a_failure():
    text = f"switch {CORNER}: ron_kohm=3.4, trailing words\n"
    found = crossings.parse_summary(text, ["switch"], CORNER)
    assert found["switch"] == ({}, "ron_kohm=3.4, trailing words")


# Rows

def rows_folder(tmp_path, table="table.md"):
    (tmp_path / "table.md").write_text((CASES / table).read_text())
    (tmp_path / "values.csv").write_text((CASES / "values.csv").read_text())
    return tmp_path


def test_rows_give_worst_and_status(tmp_path):
    rows = crossings.read_rows(rows_folder(tmp_path))
    assert rows["switch_ron"]["worst"] == "3.4086" and rows["switch_ron"]["status"] == "met"
    assert rows["stability"]["worst"] == "58.2" and rows["stability"]["status"] == "missed"
    assert rows["gain"]["worst"] == "" and rows["gain"]["status"] == "not measured"
    assert rows["stability"]["netlists"] == {"schematic"}


def test_rows_without_their_table_fail(tmp_path):
    (tmp_path / "values.csv").write_text((CASES / "values.csv").read_text())
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_rows(tmp_path)


def test_garbled_row_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="unparsed"):
        crossings.read_rows(rows_folder(tmp_path, "garbled_table.md"))


def test_value_of_an_unknown_row_fails(tmp_path):
    folder = rows_folder(tmp_path)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nnoise,x,1,uV,schematic\n")
    with pytest.raises(crossings.CrossingError, match="row noise"):
        crossings.read_rows(folder)


# Table

def table_inputs(missed_at):
    own, limits = project()
    results, rows = {}, {}
    for name in NAMES:
        ron = "7.2" if name == missed_at else "3.1"
        results[name] = {"switch": ({"ron_kohm": ron}, None)}
        rows[name] = {"switch_ron": {"limit": "at most 5", "worst": ron, "unit": "kohm",
                                     "status": "missed" if name == missed_at else "met"}}
    return results, rows, own, limits


@pytest.mark.parametrize("missed_at", [NAMES[0], NAMES[-1]])
def test_table_lists_a_miss_at_any_crossing(missed_at):
    text, misses, failures = crossings.write_table(*table_inputs(missed_at), ["switch"], "abc1234", [])
    assert misses == [f"Row ``switch_ron`` (Transmission-gate on-resistance) is missed at {missed_at}: "
                      "7.2 kohm against at most 5."]
    assert failures == []
    assert "make crossings" in text.splitlines()[3] and "``abc1234``" in text.splitlines()[3]
    assert "as its schematic" in text.splitlines()[3]
    assert "7.2 (missed)" in text and text.count("3.1 (met)") == 3
    line = next(line for line in text.splitlines() if line.startswith("switch_ron "))
    cells = [cell.strip() for cell in line.split("  ") if cell.strip()]
    assert cells[2 + NAMES.index(missed_at)] == "7.2 (missed)"


def test_table_lists_a_failed_run():
    results, rows, own, limits = table_inputs(None)
    results[NAMES[2]]["switch"] = ({"ron_kohm": "6.1 (voided run)"}, "ngspice: Error: timestep too small")
    rows[NAMES[2]]["switch_ron"] = {"limit": "at most 5", "worst": "", "unit": "kohm", "status": "not measured"}
    text, misses, failures = crossings.write_table(results, rows, own, limits, ["switch"], "abc1234", [])
    assert failures == [f"Bench ``switch`` gave no figures at {NAMES[2]}: ngspice: Error: timestep too small"]
    assert misses == [f"Row ``switch_ron`` (Transmission-gate on-resistance) is not measured at {NAMES[2]}: "
                      "no value against at most 5. Its voided run printed ron_kohm = 6.1 before the error."]
    assert "6.1 (voided run)" in text


def test_table_needs_every_row_at_every_crossing():
    results, rows, own, limits = table_inputs(None)
    del rows[NAMES[1]]["switch_ron"]
    with pytest.raises(crossings.CrossingError, match="no row switch_ron"):
        crossings.write_table(results, rows, own, limits, ["switch"], "abc1234", [])


# Voided runs

def test_voided_run_keeps_figures_printed_before_the_error():
    shown = crossings.voided_figures(CASES / "voided_run.log")
    assert shown == {"vocm_mv": "1.1176 (voided run)", "a0_db": "74.781 (voided run)",
                     "gbw_mhz": "9.1346 (voided run)", "swing_outp_v": "0.55124..0.56 (voided run)"}


def test_voided_run_without_its_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.voided_figures(tmp_path / "run.log")
