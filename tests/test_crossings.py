"""Crossings table from signoff's output"""

import importlib.util
import os
import re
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


# Resistor materials

MATERIAL_NAMES = [crossing["name"] for crossing in crossings.MATERIALS]


def ota_project():
    own, limits = project()
    own["bench"].append({"name": "ota", "deck": "benches/ota.sp"})
    own["spec"].append({"name": "ota_gain_swing", "figure": "ota.a0_swing_db", "min": 70, "unit": "dB",
                        "about": "OTA gain at swing"})
    return own, limits


def test_material_cases_set_the_two_materials_apart_both_ways():
    found = {(c["process"], c["vdd"], c["temp"]) + crossings.sheet_ends(c) for c in crossings.MATERIALS}
    assert found == {("ss", 1.62, 125, "low", "high"), ("ss", 1.62, 125, "high", "low"),
                     ("ff", 1.62, 125, "low", "high"), ("ff", 1.62, 125, "high", "low")}


def test_sheet_ends_follow_the_corner_unless_set():
    assert crossings.sheet_ends({"name": "x", "res": "high"}) == ("high", "high")
    assert crossings.sheet_ends({"name": "x", "res": "high", "params": {"poly_end": -1}}) == ("low", "high")
    assert crossings.sheet_ends({"name": "x", "res": "low", "params": {"diffusion_end": 1}}) == ("low", "high")
    assert crossings.sheet_ends({"name": "x", "res": "low", "params": {"poly_end": 0}}) == ("nominal", "low")


@pytest.mark.parametrize("crossing", [{"name": "x"}, {"name": "x", "res": "typical"},
                                      {"name": "x", "res": "high", "params": {"poly_end": 2}}])
def test_sheet_ends_of_a_garbled_case_fail(crossing):
    with pytest.raises(crossings.CrossingError, match="crossing x"):
        crossings.sheet_ends(crossing)


def test_plan_adds_the_material_cases_for_the_ota_bench():
    runs = crossings.plan(["aa", "ota", "loop"])
    assert runs == [(name, ["aa", "ota", "loop"]) for name in NAMES] + [(name, ["ota"]) for name in MATERIAL_NAMES]
    assert crossings.plan(["aa", "loop"]) == [(name, ["aa", "loop"]) for name in NAMES]


def test_config_with_the_ota_bench_has_the_material_cases():
    config = crossings.crossing_config(*ota_project(), ["switch", "ota"])
    assert [corner["name"] for corner in config["corner"]] == NAMES + MATERIAL_NAMES
    assert config["corner"][4]["params"] == {"poly_end": -1}
    assert tomllib.loads(crossings.to_toml(config)) == config
    assert [row["name"] for row in config["spec"]] == ["switch_ron", "ota_gain_swing"]


def material_inputs(missed_at):
    own, limits = ota_project()
    results, rows = {}, {}
    for name in NAMES:
        results[name] = {"switch": ({"ron_kohm": "3.1"}, None), "ota": ({"a0_swing_db": "75.5"}, None)}
        rows[name] = {"switch_ron": {"limit": "at most 5", "worst": "3.1", "unit": "kohm", "status": "met"},
                      "ota_gain_swing": {"limit": "at least 70", "worst": "75.5", "unit": "dB", "status": "met"}}
    for name in MATERIAL_NAMES:
        gain, margin = ("69.2", "43.5") if name == missed_at else ("72.9", "108.9")
        results[name] = {"ota": ({"a0_swing_db": gain, "pmos_source_margin_mv": margin}, None)}
        rows[name] = {"ota_gain_swing": {"limit": "at least 70", "worst": gain, "unit": "dB",
                                         "status": "missed" if name == missed_at else "met"}}
    return results, rows, own, limits


@pytest.mark.parametrize("missed_at", [MATERIAL_NAMES[0], MATERIAL_NAMES[-1]])
def test_table_lists_a_miss_at_any_material_case(missed_at):
    text, misses, failures = crossings.write_table(*material_inputs(missed_at), ["switch", "ota"], "abc1234", [])
    assert misses == [f"Row ``ota_gain_swing`` (OTA gain at swing) is missed at {missed_at}: 69.2 dB against at least 70."]
    assert failures == []
    section = text[text.index("Resistor materials"):text.index("Misses")]
    assert "69.2 (missed)" in section and section.count("72.9 (met)") == 3
    line = next(line for line in section.splitlines() if line.startswith("pmos_source_margin_mv "))
    cells = line.split()
    assert cells[1 + MATERIAL_NAMES.index(missed_at)] == "43.5"
    assert cells.count("108.9") == 3
    case = next(line for line in section.splitlines() if line.startswith(missed_at))
    assert case.split()[4:] == list(crossings.sheet_ends(crossings.MATERIALS[MATERIAL_NAMES.index(missed_at)]))


def test_table_without_the_ota_bench_has_no_material_cases():
    text, _, _ = crossings.write_table(*table_inputs(None), ["switch"], "abc1234", [])
    assert "Resistor materials" not in text


def test_table_needs_every_material_case():
    results, rows, own, limits = material_inputs(None)
    del rows[MATERIAL_NAMES[2]]
    with pytest.raises(crossings.CrossingError, match=f"no row ota_gain_swing at {MATERIAL_NAMES[2]}"):
        crossings.write_table(results, rows, own, limits, ["switch", "ota"], "abc1234", [])
    results, rows, own, limits = material_inputs(None)
    del results[MATERIAL_NAMES[1]]
    with pytest.raises(crossings.CrossingError, match=f"bench ota has no result at {MATERIAL_NAMES[1]}"):
        crossings.write_table(results, rows, own, limits, ["switch", "ota"], "abc1234", [])


# The OTA bench's sheets against the kit's corner files

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([-\d.]+)\+corner_factor\*([-\d.]+)\}", re.MULTILINE)
KIT_NAMES = {"poly": "sw_sky130_fd_pr__res_high_po_rs", "head": "sw_poly_head_res", "diffusion": "sw_rdn",
             "metal5": "sw_sky130_fd_pr__res_generic_m5_rs"}


def kit_sheets(end):
    """Each resistor parameter of the kit's corner file at one end, with corner_factor = 1 as signoff sets it."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's corner files can't be read")
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous", f"parameters_res_{end}.spice")
    values = {name: float(base) + float(step) for name, base, step in PARAMETER.findall(path.read_text())}
    return {key: values[name] for key, name in KIT_NAMES.items()}


def bench_parameters():
    text = (HERE.parent / "benches" / "ota.sp").read_text()
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            found.update({name: float(value) for name, value in re.findall(r"(\w+) = ([-\d.]+)(?:\s|$)", line)})
    return found


@pytest.mark.parametrize("end, bench_end", [("low", "low"), ("nom", "nominal"), ("high", "high")])
def test_ota_bench_sheets_are_the_kit_corner_values(end, bench_end):
    kit, bench = kit_sheets(end), bench_parameters()
    assert bench[f"poly_{bench_end}"] == pytest.approx(kit["poly"], abs=1e-9)
    assert bench[f"head_{bench_end}"] == pytest.approx(kit["head"], abs=1e-9)
    assert bench[f"diffusion_{bench_end}"] == pytest.approx(kit["diffusion"], abs=1e-9)


def test_ota_bench_reads_the_resistor_corner_from_metal_5():
    bench = bench_parameters()
    assert kit_sheets("high")["metal5"] > bench["metal5_above"]
    assert bench["metal5_below"] < kit_sheets("nom")["metal5"] < bench["metal5_above"]
    assert kit_sheets("low")["metal5"] < bench["metal5_below"]


def test_shortened_line_keeps_its_figures_and_takes_the_post_scripts(tmp_path):
    print("a line that signoff shortens keeps its figures, and the post script's figures join them")
    text = f"skew {CORNER}: move_v=0.1, ramp_ns=150 and 26 more\nswitch {CORNER}: ron_kohm=2.1\n"
    found = crossings.parse_summary(text, ["skew", "switch"], CORNER)
    assert found["skew"] == ({"move_v": "0.1", "ramp_ns": "150"}, None)
    assert crossings.shortened(text, ["skew", "switch"], CORNER) == {"skew"}
    (tmp_path / "post.log").write_text("skew: instants from here\nskew_ns = 0.42\nk1_instant_ns = -4.8\n")
    assert crossings.post_figures(tmp_path / "post.log") == {"skew_ns": "0.42", "k1_instant_ns": "-4.8"}
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.post_figures(tmp_path / "none.log")
