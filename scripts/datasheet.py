#!/usr/bin/env python3
"""Datasheet tables and plots from a sign-off run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blellip import measure, plot  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RESPONSE_TABLES = {corner: ROOT / "doc" / f"response_{corner}.csv" for corner in CORNERS}
MODEL_BENCHES = ("model", "mismatch", "noise")
PLOT_ROWS = ("gain", "overshoot", "step_delay", "atten_166k", "atten_166k_margin", "f3db", "peaking", "mismatch_gain",
             "mismatch_atten", "mismatch_atten_margin", "function")
LOGIC_SOURCES = {"logic": "RTL", "flow": "routed layout"}


class DatasheetError(Exception):
    """A configuration or a record that can't give the table."""


def read_rows(config):
    """Rows of a sign-off configuration and the files that it includes, in their order."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config} is missing")
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += read_rows(ROOT / include)
    for spec in data.get("spec", []):
        if "figure" not in spec or "name" not in spec:
            raise DatasheetError(f"{config}: a row has no name or figure")
        rows.append(spec)
    return rows


def read_records(path):
    """Records of values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if not needed <= set(reader.fieldnames or []):
            raise DatasheetError(f"{path} lacks a column of {', '.join(sorted(needed))}")
        records = []
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unparsed value {record['value']!r} of {record['row']}") from None
            records.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    return records


def row_bounds(rows, names):
    """Least and greatest value of each named row, as {name: (min, max)} with None where it has no such bound."""
    found = {row["name"]: (row.get("min"), row.get("max")) for row in rows if row["name"] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"the configuration has no row {', '.join(missing)}")
    for name, (low, high) in found.items():
        if low is None and high is None:
            raise DatasheetError(f"row {name} has neither a min nor a max")
    return found


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 4 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text


def worst_text(row, values):
    """The value that the row is judged on: the greatest against a max, the least against a min, both for a band."""
    if not values:
        return ""
    least, greatest = min(values), max(values)
    if "min" in row and "max" in row:
        return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"
    return number(greatest if "max" in row and "min" not in row else least)


def source(bench, spec):
    """Where a bench's figures come from, read from the cells that the run simulated."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    cells = [path.read_text() for path in folder.glob("*/cells.spice")]
    if not any(".subckt" in text.lower() for text in cells):
        return "devices"
    if all("extracted by Magic" in text for text in cells):
        return "extracted core"
    if any("extracted by Magic" in text for text in cells):
        raise DatasheetError(f"{folder}: some runs took the extracted core and some its schematic")
    return "schematic"


def table(rows, records, spec):
    """One line for each row that the run measured, with its worst at each corner and where it came from."""
    by_row = {}
    for name, where, value, unit, netlist in records:
        by_row.setdefault(name, []).append((where, value, netlist))
    lines = []
    for row in rows:
        found = by_row.get(row["name"])
        if not found:
            continue
        bench = row["figure"].split(".")[0]
        columns = {}
        conditions = set()
        for where, value, _ in found:
            corner, _, rest = where.replace(",", " ").partition(" ")
            columns.setdefault(corner, []).append(value)
            rest = rest.strip()
            if rest and not rest.startswith("sample") and not row.get("statistic"):
                conditions.add(rest)
        about = row.get("about", row["name"])
        if conditions:
            about += f" (at {', '.join(sorted(conditions))})"
        if row.get("stretch"):
            about += " (stretch)"
        cells = [worst_text(row, columns.get(corner, [])) for corner in CORNERS]
        lines.append([about, limit_text(row)] + cells + [source(bench, spec), bench])
    return lines


def rst_table(lines, title):
    header = ["Figure", "Limit", "tt", "slow_cold", "fast_hot", "Source", "Bench"]
    out = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 40 16 9 9 9 10 7", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def write_results(filter_run, core_run, label, out):
    filter_spec, core_spec = Path(filter_run) / "spec", Path(core_run) / "spec"
    filter_lines = table(read_rows(ROOT / "signoff" / "blellip.toml"), read_records(filter_spec / "values.csv"), filter_spec)
    core_lines = table(read_rows(ROOT / "signoff" / "core.toml"), read_records(core_spec / "values.csv"), core_spec)
    if not filter_lines or not core_lines:
        raise DatasheetError("the runs hold no figure of a row")
    text = [f".. Generated by scripts/datasheet.py from the records of the {label}; do not edit.", ""]
    text.append(rst_table(filter_lines, f"Filter rows, {label}"))
    text.append(rst_table(core_lines, f"Core rows, {label}"))
    Path(out).write_text("\n".join(text))
    print(f"datasheet: wrote {out} with {len(filter_lines) + len(core_lines)} rows")


def response_lines(table, corner):
    """One corner's transistor and model gains of make response as a table, titled with the run that made them."""
    table = Path(table)
    if not table.is_file():
        raise DatasheetError(f"{table} is missing")
    lines = table.read_text().splitlines()
    run = re.match(r"# Generated by make response .* on commit (\w+)", lines[0]) if lines else None
    if len(lines) < 3 or not run:
        raise DatasheetError(f"{table} does not start with the line that names its run")
    header = lines[1].split(",")
    if header != ["frequency_khz", "transistor_gain", "model_gain", "difference_pct"]:
        raise DatasheetError(f"{table} has the columns {header}")
    text = [f".. list-table:: Transistor gain against the model at {corner}, make response on commit {run.group(1)}",
            "   :header-rows: 1", "", "   * - Frequency (kHz)", "     - Transistors", "     - Model",
            "     - Difference (%)"]
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != 4:
            raise DatasheetError(f"{table}: unparsed row '{line}'")
        text += [f"   * - {fields[0]}"] + [f"     - {field}" for field in fields[1:]]
    return text + [""]


def write_response(tables, out):
    """The tables of make response, one a corner, from a mapping of corner to its CSV file."""
    text = [".. Generated by scripts/datasheet.py from make response's tables; do not edit.", ""]
    for corner, table in tables.items():
        text += response_lines(table, corner)
    Path(out).write_text("\n".join(text))
    print(f"datasheet: wrote {out}")


NOISE_PARTS = [("input_uvrms", "Input-referred noise to 15 kHz"), ("ktc_uvrms", "kT/C of every branch"),
               ("ktc_k1_uvrms", "of which the K1 branch"), ("ota1_uvrms", "OTA1"), ("ota2_uvrms", "OTA2"),
               ("hold_uvrms", "OTA2 and the hold gate while holding"), ("resistor_uvrms", "anti-aliasing resistors"),
               ("source_uvrms", "500 ohm source, left out of the figure")]


def write_noise(folder, label, out):
    """The noise bench's parts at each corner, in uV rms at the input."""
    from blellip import decks

    values = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        try:
            values[corner] = decks.printed_values(log.read_text(), [name for name, _ in NOISE_PARTS])
        except decks.BenchError as error:
            raise DatasheetError(f"{log}: {error}") from None
    text = [f".. Generated by scripts/datasheet.py from the noise bench of the {label}; do not edit.", "",
            f".. list-table:: Noise estimate in uV rms at the input, {label}", "   :header-rows: 1", "",
            "   * - Part"] + [f"     - {corner}" for corner in CORNERS]
    for name, about in NOISE_PARTS:
        text += [f"   * - {about}"] + [f"     - {values[corner][name]:.1f}" for corner in CORNERS]
    Path(out).write_text("\n".join(text) + "\n")
    print(f"datasheet: wrote {out}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/blellip", help="the filter's sign-off run folder")
    parser.add_argument("--core-run", default="build/signoff/core", help="the core's sign-off run folder")
    parser.add_argument("--label", required=True, help="which run made the records, e.g. 'CI run of commit 0123abc'")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    spec = Path(options.run) / "spec"
    try:
        limits = row_bounds(read_rows(ROOT / "signoff" / "blellip.toml"), PLOT_ROWS)
        write_results(options.run, options.core_run, options.label, out / "results.rst")
        write_response(RESPONSE_TABLES, out / "response.rst")
        write_noise(spec / "noise", options.label, out / "noise.rst")
        plot.step(spec / "step", out / "step.png", limits)
        plot.periods(spec / "step" / "tt", out / "output_periods.png")
        plot.hall(spec / "hall" / "tt", out / "hall_tt.png", limits)
        plot.ripple(spec / "ripple" / "tt", out / "ripple_tt.png", limits)
        plot.mismatch(spec / "values.csv", out / "mismatch.png", limits)
        plot.response(spec / "model", RESPONSE_TABLES, out / "response.png", limits)
    except (DatasheetError, measure.MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"error: datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
