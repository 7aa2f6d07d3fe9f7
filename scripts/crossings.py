#!/usr/bin/env python3
"""Block benches at the crossing corners"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Crossings of process, supply, temperature and passives
CROSSINGS = [
    {"name": "ff_1v62_125c_rclow", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_1v62_125c_rchigh", "process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ss_1v62_m40c_rclow", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_1v98_m40c_rchigh", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
]

# Resistor materials at opposite ends, at the least headroom
# The kit's resistor corner moves poly and n+ diffusion together, so each case takes the corner of one material and
# sets the other at its opposite end through the OTA bench's poly_end parameter.
MATERIALS = [
    {"name": "ss_1v62_125c_polylow_diffhigh", "process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high",
     "params": {"poly_end": -1}},
    {"name": "ss_1v62_125c_polyhigh_difflow", "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low",
     "params": {"poly_end": 1}},
    {"name": "ff_1v62_125c_polylow_diffhigh", "process": "ff", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high",
     "params": {"poly_end": -1}},
    {"name": "ff_1v62_125c_polyhigh_difflow", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low",
     "params": {"poly_end": 1}},
]
MATERIAL_BENCHES = ["ota"]

# Shortest bench of each block
BLOCKS = [
    ("anti-aliasing filter", ["aa"]),
    ("switch", ["switch"]),
    ("output track-and-hold", ["hold"]),
    ("input branches with both loops closed", ["skew"]),
    ("OTA", ["ota", "loop"]),
    ("clock generator", ["nogen"]),
    ("test-injection levels", ["inject"]),
    ("bias", ["bias", "startup"]),
    ("whole filter", ["step"]),
]

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
MORE = re.compile(r"^(.*) and \d+ more$")
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
STOPPED = re.compile(r"error|abort|timestep too small", re.IGNORECASE)


class CrossingError(Exception):
    """An input that can't give the crossings table."""


def benches():
    return [bench for _, names in BLOCKS for bench in names]


def plan(chosen):
    """Each run as a crossing and its benches: every chosen bench at the crossings, then the material benches at
    the material cases."""
    runs = [(crossing["name"], list(chosen)) for crossing in CROSSINGS]
    materials = [bench for bench in chosen if bench in MATERIAL_BENCHES]
    if materials:
        runs += [(crossing["name"], materials) for crossing in MATERIALS]
    return runs


def sheet_ends(crossing):
    """Ends of poly and n+ diffusion at a crossing, from its resistor corner and the bench's overrides."""
    ends = {"low": -1, "high": 1}
    if crossing.get("res") not in ends:
        raise CrossingError(f"crossing {crossing['name']} has no resistor corner low or high")
    corner = ends[crossing["res"]]
    params = crossing.get("params", {})
    names = {-1: "low", 0: "nominal", 1: "high"}
    try:
        return names[params.get("poly_end", corner)], names[params.get("diffusion_end", corner)]
    except KeyError:
        raise CrossingError(f"crossing {crossing['name']} sets an end other than -1, 0 or 1") from None


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def crossing_config(project, limits, chosen):
    """The project's cells and benches with the crossings as corners, and the material cases where a material bench
    is chosen, and the rows of the chosen benches.

    Rows that set their own supply or temperature (at), hold at named corners only or need samples are left out,
    because a crossing already fixes those. Each row keeps its name, so signoff's table names it.
    """
    for key in ("kind", "kit"):
        if key not in limits:
            raise CrossingError(f"the limits file has no {key}")
    known = {bench["name"] for bench in project.get("bench", [])}
    missing = [name for name in chosen if name not in known]
    if missing:
        raise CrossingError(f"the configuration has no bench {', '.join(missing)}")

    config = {"kind": limits["kind"], "kit": limits["kit"]}
    if "models" in limits:
        config["models"] = dict(limits["models"])
    for key in ("vars", "spice", "patience"):
        if key in project:
            config[key] = project[key]
    cases = CROSSINGS + (MATERIALS if any(bench in MATERIAL_BENCHES for bench in chosen) else [])
    config["corner"] = [dict(crossing) for crossing in cases]
    config["cell"] = [dict(cell) for cell in project.get("cell", [])]
    config["bench"] = [dict(bench) for bench in project["bench"] if bench["name"] in chosen]

    # Keep the rows of the chosen benches
    config["spec"] = []
    for row in limits.get("spec", []) + project.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in chosen or any(key in row for key in ("at", "corners", "samples")):
            continue
        kept = {key: value for key, value in row.items() if key not in ("about", "reason", "out_of_reach")}
        config["spec"].append(kept)
    return config


def left_out(project, limits, chosen):
    """Rows of the chosen benches that the crossing configuration leaves out."""
    rows = []
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] in chosen and any(key in row for key in ("at", "corners", "samples")):
            rows.append(row["name"])
    return rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def to_toml(config):
    lines = ["# Crossing corners, generated by scripts/crossings.py", ""]
    tables = []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            tables.append((key, value))
        else:
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in tables:
        for entry in value if isinstance(value, list) else [value]:
            lines += ["", f"[[{key}]]" if isinstance(value, list) else f"[{key}]"]
            lines += [f"{name} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def parse_summary(text, chosen, corner):
    """Figures of each bench at one corner from the output of signoff sim.

    Returns {bench: (figures, failure)}: figures maps each printed name to its value as printed, and failure holds
    signoff's message where a run gave no figures.
    """
    found = {}
    for line in text.splitlines():
        head, colon, payload = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] not in chosen:
            continue
        bench, where = words
        if where != corner:
            raise CrossingError(f"a line of bench {bench} names corner {where}, not {corner}")
        if bench in found:
            raise CrossingError(f"bench {bench} has two lines at {corner}")
        shortened = MORE.match(payload.strip())
        if shortened:
            payload = shortened[1]
        pieces = [FIGURE.match(piece) for piece in payload.split(", ")]
        if payload and all(pieces):
            found[bench] = ({match[1]: match[2] for match in pieces}, None)
        else:
            found[bench] = ({}, payload.strip() or "no figures")
    missing = [bench for bench in chosen if bench not in found]
    if missing:
        raise CrossingError(f"no line for bench {', '.join(missing)} at {corner}")
    return found


def shortened(text, chosen, corner):
    """Benches whose line in the output of signoff sim lists only the first of their figures."""
    found = set()
    for line in text.splitlines():
        head, colon, payload = line.partition(": ")
        words = head.split()
        if colon and len(words) == 2 and words[0] in chosen and words[1] == corner and MORE.match(payload.strip()):
            found.add(words[0])
    return found


def post_figures(log):
    """Figures that a bench's post script printed as 'name = number', which a shortened line leaves out."""
    log = Path(log)
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def voided_figures(log):
    """Figures that a deck printed as 'name = number' before its run was voided, marked as such.

    Reading stops at the first error, because a failed measure keeps an old value and prints it as new.
    """
    log = Path(log)
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if STOPPED.search(line):
            break
        match = PRINTED.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            found.setdefault(match[1], []).append(value)
    shown = {}
    for name, values in found.items():
        low, high = min(values), max(values)
        text = f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"
        shown[name] = f"{text} (voided run)"
    return shown


def read_rows(folder):
    """Worst value and status of each row from signoff's spec/table.md and spec/values.csv."""
    folder = Path(folder)
    table, values = folder / "table.md", folder / "values.csv"
    for path in (table, values):
        if not path.is_file():
            raise CrossingError(f"{path} is missing")
    lines = [line.strip() for line in table.read_text().splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    wanted = ["Row", "Limit", "Worst", "Unit", "Status"]
    if any(name not in header for name in wanted):
        raise CrossingError(f"{table} has no table with the columns {', '.join(wanted)}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise CrossingError(f"{table}: unparsed line {line!r}")
        entry = dict(zip(header, cells))
        rows[entry["Row"]] = {key.lower(): entry[key] for key in wanted[1:]}
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value", "netlist"} <= set(reader.fieldnames):
            raise CrossingError(f"{values} has no columns row, value and netlist")
        for record in reader:
            if record["row"] not in rows:
                raise CrossingError(f"{values} names row {record['row']}, which its table lacks")
            rows[record["row"]].setdefault("netlists", set()).add(record["netlist"])
    return rows


def core_view(project):
    for cell in project.get("cell", []):
        if cell.get("name") == "core":
            return "extracted layout" if "layout" in cell else "schematic"
    raise CrossingError("the configuration lists no cell core")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != "doc/crossings.rst"]
    return head.stdout.strip(), changed


def rst_table(header, rows):
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    form = lambda line: "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, form(header), rule] + [form(line) for line in rows] + [rule]


def group_rows(results, rows, project, limits, chosen, crossings):
    """Rows table of one group of crossings, with the misses in it."""
    abouts = {row["name"]: row for row in limits.get("spec", []) + project.get("spec", [])}
    names = [crossing["name"] for crossing in crossings]
    table = []
    misses = []
    for row in crossing_config(project, limits, chosen)["spec"]:
        absent = [name for name in names if name not in rows or row["name"] not in rows[name]]
        if absent:
            raise CrossingError(f"signoff's table has no row {row['name']} at {', '.join(absent)}")
        limit = rows[names[0]][row["name"]]["limit"]
        unit = row.get("unit", "")
        cells = [row["name"], f"{limit} {unit}".strip()]
        for name in names:
            entry = rows[name][row["name"]]
            cells.append(f"{entry['worst'] or 'none'} ({entry['status']})")
            if not entry["status"].startswith("met"):
                about = abouts[row["name"]].get("about", row["figure"])
                value = f"{entry['worst']} {unit}".strip() if entry["worst"] else "no value"
                bench, figure = row["figure"].split(".", 1)
                voided = results[name][bench][0].get(figure) if results[name][bench][1] else None
                note = f" Its voided run printed {figure} = {voided.split()[0]} before the error." if voided else ""
                misses.append(f"Row ``{row['name']}`` ({about}) is {entry['status']} at {name}: "
                              f"{value} against {limit}.{note}")
        table.append(cells)
    return rst_table(["Row", "Limit"] + names, table), misses


def group_figures(results, chosen, crossings):
    """Figures tables of one group of crossings, with the benches that gave none."""
    names = [crossing["name"] for crossing in crossings]
    lines = []
    failures = []
    for block, members in BLOCKS:
        for bench in members:
            if bench not in chosen:
                continue
            absent = [name for name in names if name not in results or bench not in results[name]]
            if absent:
                raise CrossingError(f"bench {bench} has no result at {', '.join(absent)}")
            lines += [f"{block[0].upper() + block[1:]}: bench ``{bench}``", "~" * (len(block) + len(bench) + 13), ""]
            figures = []
            for name in names:
                for figure in results[name][bench][0]:
                    if figure not in figures:
                        figures.append(figure)
            table = [[figure] + [results[name][bench][0].get(figure, "none") for name in names]
                     for figure in figures]
            for name in names:
                failure = results[name][bench][1]
                if failure:
                    failures.append(f"Bench ``{bench}`` gave no figures at {name}: {failure}")
            if table:
                lines += rst_table(["Figure"] + names, table)
                lines.append("")
            failed = [name for name in names if results[name][bench][1]]
            if failed:
                lines += [f"The run at {', '.join(failed)} was voided (see the list of misses). The values marked "
                          "as voided are those that its log printed before the error.", ""]
    return lines, failures


def write_table(results, rows, project, limits, chosen, revision, changed):
    """The reStructuredText of the crossings table."""
    view = core_view(project)
    source = f"commit ``{revision}``" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = ["Crossing corners", "================", "",
             f"This file is generated by ``make crossings`` (``scripts/crossings.py``) from {source}. "
             f"The core was simulated as its {view}" +
             (", with the top level's estimated wire loads." if view == "schematic" else "."), ""]
    if view == "schematic":
        lines += ["The run on the extracted core is still to come, because the core is not drawn yet.", ""]
    lines += ["Each block's shortest bench runs once at each crossing of the specification's ranges of process, "
              "supply, temperature and passives, with ``signoff sim`` on a configuration that the script generates "
              "under ``build/crossings/``. The crossings are outside CI. The other blocks are their schematics, "
              f"the core is its {view} wherever a bench contains it, and each row's status is signoff's own verdict "
              "at that crossing.", ""]

    # Crossings
    lines += ["Crossings", "---------", ""]
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[c["name"], c["process"], c["vdd"], c["temp"], c["res"]] for c in CROSSINGS])
    lines.append("")

    # Rows
    lines += ["Rows", "----", "",
              "Each entry is the worst value at the crossing and signoff's status of the row there.", ""]
    table, misses = group_rows(results, rows, project, limits, chosen, CROSSINGS)
    lines += table
    lines.append("")
    skipped = left_out(project, limits, chosen)
    if skipped:
        listed = ", ".join(f"``{name}``" for name in skipped)
        lines += [(f"The row {listed} is" if len(skipped) == 1 else f"The rows {listed} are") + " not run here, "
                  "because a row that sets its own supply or temperature, or holds at named corners only, "
                  "does not apply at a crossing.", ""]

    # Figures
    lines += ["Figures", "-------", "",
              "Every figure that each bench printed, as signoff printed it. A range gives the least and greatest "
              "of the values printed under one name.", ""]
    figures, failures = group_figures(results, chosen, CROSSINGS)
    lines += figures

    # Resistor materials
    materials = [bench for bench in chosen if bench in MATERIAL_BENCHES]
    if materials:
        lines += ["Resistor materials", "------------------", "",
                  "The kit's resistor corner moves poly and n+ diffusion together, although they come from different "
                  "implants. These cases run the OTA bench at 1.62 V and 125 C with the two materials at opposite "
                  "ends of their spread: the corner sets one material, and the bench's ``poly_end`` parameter moves "
                  "the poly sheet to the other end. The bench prints the margins above saturation of the PMOS source "
                  "and cascode on the output at +0.28 V, and of the NMOS sink and cascode on the output at -0.28 V.",
                  ""]
        lines += rst_table(["Case", "Process", "VDD (V)", "Temperature (C)", "Poly", "n+ diffusion"],
                           [[c["name"], c["process"], c["vdd"], c["temp"], *sheet_ends(c)] for c in MATERIALS])
        lines.append("")
        table, material_misses = group_rows(results, rows, project, limits, materials, MATERIALS)
        lines += table
        lines.append("")
        figures, material_failures = group_figures(results, materials, MATERIALS)
        lines += figures
        misses += material_misses
        failures += material_failures

    # Misses
    lines += ["Misses", "------", ""]
    if misses or failures:
        lines += [f"- {item}" for item in failures + misses]
    else:
        lines.append("Every row was met at every crossing, and every bench gave its figures.")
    lines.append("")
    return "\n".join(lines), misses, failures


def run(crossing, chosen, config, jobs, logs):
    """signoff sim at one crossing; returns its output."""
    out = Path("build/signoff") / f"crossings.{crossing}"
    command = ["signoff", "sim", str(config), *chosen, "--corner", crossing, "-j", str(jobs), "--out", str(out)]
    print(f"crossings: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = logs / f"{crossing}.log"
    log.write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)
    if done.returncode not in (0, 1):
        raise CrossingError(f"signoff sim ended with {done.returncode} at {crossing}; see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/blellip.toml")
    parser.add_argument("--limits", default="signoff/blellip.limits.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--benches", nargs="+", default=benches())
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--reuse", action="store_true", help="rewrite the table from the last run's outputs")
    args = parser.parse_args(argv)

    try:
        unknown = [bench for bench in args.benches if bench not in benches()]
        if unknown:
            raise CrossingError(f"{', '.join(unknown)} is no block's shortest bench")
        project = load_toml(ROOT / args.config)
        limits = load_toml(ROOT / args.limits)
        folder = ROOT / "build/crossings"
        record = folder / "run.json"

        # Write the crossing configuration and note the commit
        if not args.reuse:
            folder.mkdir(parents=True, exist_ok=True)
            config = folder / "crossings.toml"
            config.write_text(to_toml(crossing_config(project, limits, args.benches)))
            print(f"crossings: wrote {config.relative_to(ROOT)}", flush=True)
            revision, changed = commit()
            record.write_text(json.dumps({"commit": revision, "changed": changed, "benches": args.benches}))
        elif not record.is_file():
            raise CrossingError(f"{record} is missing: run the crossings first")
        run_record = json.loads(record.read_text())
        if run_record["benches"] != args.benches:
            raise CrossingError(f"the last run had the benches {' '.join(run_record['benches'])}")

        # Run each crossing, or read its outputs back
        results, rows = {}, {}
        for name, chosen in plan(args.benches):
            spec = ROOT / "build/signoff" / f"crossings.{name}" / "spec"
            if args.reuse:
                log = folder / f"{name}.log"
                if not log.is_file():
                    raise CrossingError(f"{log} is missing")
                output = log.read_text()
                print(f"crossings: read {log.relative_to(ROOT)}", flush=True)
            else:
                output = run(name, chosen, (folder / "crossings.toml").relative_to(ROOT), args.jobs, folder)
            results[name] = parse_summary(output, chosen, name)
            rows[name] = read_rows(spec)

            # Keep what a voided run printed, and add a shortened line's post-script figures
            for bench, (figures, failure) in results[name].items():
                if failure:
                    results[name][bench] = (voided_figures(spec / bench / name / "run.log"), failure)
                elif bench in shortened(output, chosen, name):
                    results[name][bench] = ({**figures, **post_figures(spec / bench / name / "post.log")}, None)

        # Write the table
        text, misses, failures = write_table(results, rows, project, limits, args.benches, run_record["commit"],
                                             run_record["changed"])
        (ROOT / args.out).write_text(text)
        print(f"crossings: wrote {args.out} with {len(misses)} missed rows and {len(failures)} failed runs")
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
