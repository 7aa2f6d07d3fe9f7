"""Interface figures of the whole filter"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post, skew
from .decks import ROOT, BenchError, deck_text, execute, missing_blocks

CORNERS = ("tt", "slow_cold", "fast_hot")
CONFIG = "signoff/blellip.toml"
LIMITS = ROOT / "signoff" / "blellip.limits.toml"
BASE = ROOT / "build" / "signoff" / "interface"
BENCHES = ROOT / "benches"
SIGNOFF_BENCHES = ("supply", "startup", "skew")

FCLK = post.FCLK
PERIOD = post.PERIOD
VREF = post.VREF

# Input tone and window of the input deck: one tone period of 32 clock periods, after 10 us
TONE = FCLK / 32
INPUT_START = 10e-6
INPUT_TONE_PERIODS = 1

# Window before a step over which the step decks take their levels
STEP_BASELINE = 6e-6

# Common-mode offsets from VREF, extra loads and VREF source resistances that the step decks run
OFFSETS_V = (-0.3, -0.2, 0.0, 0.2, 0.3)
LOADS_PF = (1.0, 2.0)
VREF_OHMS = (10e3,)

# Fixture's comparator load a side, and the kit's nominal MIM density and edge growth
FIXTURE_LOAD_PF = 0.2
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15

# Share of its step that a settled hold may leave at the end of phi2
TRACKING_LIMIT_PCT = 1.0

# Read error that the held output tolerates, 0.1% of the 400 mV full scale
READ_BAND_MV = 0.4

# Kick-back windows of the kick deck, in s: the pulses while the hold tracks, then through phi1
TRACK_KICKS = (30e-6, 36e-6)
HOLD_KICKS = (36e-6, 42e-6)
KICK_EDGES = 32

# Overload deck: the level's start and end, the late part of it that shows the saturated output, and the recovery
# band, 1% of the 400 mV full scale
OVERLOAD = (2e-6, 47e-6)
OVERLOAD_LATE = 20e-6
FULL_SCALE_V = 0.4
RECOVERY_BAND_V = 0.004


def load_side_um(total_pf):
    """Side of the square MIM that, beside the fixture's 200 fF, makes a load of total_pf a side at nominal."""
    extra_ff = 1e3 * (total_pf - FIXTURE_LOAD_PF)
    if extra_ff <= 0:
        raise BenchError(f"a load of {total_pf:g} pF is not above the fixture's {FIXTURE_LOAD_PF:g} pF")
    return math.sqrt(extra_ff / MIM_FF_PER_UM2) - MIM_GROWTH_UM


def cases():
    """Every own run: its name, deck and settings."""
    found = {"input": ("interface_input.sp", {})}
    for offset in OFFSETS_V:
        found[f"common_{offset:+.2f}"] = ("interface_step.sp", {"offset": offset})
    for ohms in VREF_OHMS:
        found[f"vref_{ohms / 1e3:g}k"] = ("interface_step.sp", {"vref_ohm": ohms})
    for load in LOADS_PF:
        found[f"load_{load:g}p"] = ("interface_load.sp", {"side": round(load_side_um(load), 3)})
    found["kick"] = ("interface_kick.sp", {"kick": 1})
    found["kick_quiet"] = ("interface_kick.sp", {"kick": 0})
    found["overload"] = ("interface_overload.sp", {"level": 0.3})
    return found


def set_values(text, settings):
    """A deck's text with each setting written into its one '.param NAME=' or 'let NAME =' line."""
    for name, value in settings.items():
        pattern = rf"(?m)^(\.param {name}=|let {name} = )\S+$"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{value:.9g}", text)
        if count != 1:
            raise BenchError(f"the deck needs exactly one '.param {name}=' or 'let {name} =' line, found {count}")
    return text


def header_of(run_deck):
    """The models and corner lines of a sign-off run's deck, which come before its cells."""
    run_deck = Path(run_deck)
    if not run_deck.is_file():
        raise BenchError(f"{run_deck} is missing")
    lines = run_deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            if not any(entry.lower().startswith(".temp") for entry in lines[:index]):
                raise BenchError(f"{run_deck} sets no temperature before its cells")
            return "\n".join(lines[:index]) + "\n"
    raise BenchError(f"{run_deck} has no '.include cells.spice' line")


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("git could not name the commit")
    return result.stdout.strip()


class Log:
    """Run times of one corner and the commit that the runs were made on, one line a run."""

    def __init__(self, path, stamp):
        self.path = Path(path)
        self.lock = threading.Lock()
        self.stamp = stamp

    def add(self, name, seconds):
        with self.lock:
            with self.path.open("a") as handle:
                handle.write(f"{name},{seconds:.0f},{self.stamp}\n")
        print(f"interface: {name} ran in {seconds:.0f} s", file=sys.stderr)


def signoff_sim(bench, corner, folder, log):
    """One sign-off bench at one corner, into its own folder, on one core so that the pool bounds the ngspice runs."""
    start = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.parent.joinpath(f"{bench}.log").write_text(result.stdout + result.stderr)
    spec = folder / "spec" / bench / corner
    if result.returncode != 0 or not (spec / "run.log").is_file():
        raise BenchError(f"signoff sim {bench} --corner {corner} failed; see {folder.parent / (bench + '.log')}")
    log.add(bench, time.monotonic() - start)


def run_case(name, corner_folder, header, netlist, log):
    deck, settings = cases()[name]
    folder = corner_folder / "decks" / name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(BENCHES / deck, header, netlist, missing_blocks(BENCHES / deck, netlist))
    path = folder / deck
    path.write_text(set_values(text, settings))
    start = time.monotonic()
    execute(path, f"interface {name}")
    log.add(name, time.monotonic() - start)


def run_corner(corner, names, jobs, stamp):
    """The supply run, whose deck gives the models and cells of the own decks, then the other sign-off benches and
    the own decks together."""
    folder = BASE / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = Log(folder / "times.csv", stamp)
    if "supply" in names:
        signoff_sim("supply", corner, folder / "supply", log)
    supply = folder / "supply" / "spec" / "supply" / corner
    header = folder / "decks" / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(header_of(supply / "run.sp"))
    netlist = supply / "cells.spice"

    # Run ngspice with the supply run's start-up file, without which the kit stops at slow_cold
    init = folder / "supply" / "spice"
    if not (init / ".spiceinit").is_file():
        raise BenchError(f"{init / '.spiceinit'} is missing")
    os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())

    # Start the longest runs first, so that the pool ends together
    def one(name):
        if name in SIGNOFF_BENCHES:
            signoff_sim(name, corner, folder / name, log)
        else:
            run_case(name, folder, header, netlist, log)

    rest = sorted((name for name in names if name != "supply"), key=lambda name: name not in ("startup", "skew"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, rest))


# Figures from the records

def input_figures(folder):
    """Switched and static capacitance of each input, and the current that VREF gives."""
    names = ["iinp", "iinn", "iref", "v(inp)", "v(inn)", "v(vref)", "v(clk)"]
    data = measure.read_wrdata(Path(folder) / "input.txt", names)
    time = data["time"]
    stop = INPUT_START + INPUT_TONE_PERIODS / TONE
    vref = measure.average(time, data["v(vref)"], INPUT_START, stop)
    figures = {}
    for side in ("p", "n"):
        current_mean, current_tone = measure.tone(time, data[f"iin{side}"], TONE, INPUT_START, INPUT_TONE_PERIODS)
        voltage_mean, voltage_tone = measure.tone(time, data[f"v(in{side})"], TONE, INPUT_START, INPUT_TONE_PERIODS)
        if abs(voltage_mean - vref) < 5e-3 or abs(voltage_tone) < 1e-3:
            raise measure.MeasureError(f"input {side.upper()} carries no DC offset from VREF or no tone")
        figures[f"switched_{side}_pf"] = 1e12 * current_mean / (FCLK * (voltage_mean - vref))
        figures[f"static_{side}_pf"] = 1e12 * (current_tone / voltage_tone).imag / (2 * math.pi * TONE)
    figures.update(vref_figures(time, data["iref"], data["v(vref)"], data["v(clk)"], INPUT_START, stop))
    return figures


def vref_figures(time, current, pin, clock, start, stop):
    """Average current from VREF, and the charge and peak current of the half periods after each CLK edge."""
    level = post.middle(clock)
    rises = measure.crossings(time, clock, level, rising=True)
    falls = measure.crossings(time, clock, level, rising=False)
    figures = {"vref_ua": 1e6 * measure.average(time, current, start, stop)}
    edges = np.sort(np.concatenate([rises, falls]))
    for name, starts in (("phi2", rises), ("phi1", falls)):
        charges, peaks = [], []
        for edge in starts[(starts >= start) & (starts < stop)]:
            later = edges[edges > edge]
            if not later.size or later[0] > stop:
                continue
            inside = (time >= edge) & (time <= later[0])
            charges.append(measure.average(time, current, edge, later[0]) * (later[0] - edge))
            peaks.append(np.max(np.abs(current[inside])))
        if len(charges) < 8:
            raise measure.MeasureError(f"fewer than 8 whole half periods after the CLK edges that start {name}")
        figures[f"vref_{name}_fc"] = 1e15 * float(np.mean(charges))
        figures[f"vref_{name}_peak_ua"] = 1e6 * float(np.max(peaks))
    window = (time >= start) & (time <= stop)
    figures["vref_ripple_mv"] = 1e3 * float(np.ptp(pin[window]))
    return figures


def tracking_pct(time, held, tracked, clock, step_time):
    """Largest share of its step that the held output still lacks when CLK falls, a few ns before the hold opens,
    over the periods after the step in which the hold's step is at least half its largest.

    The hold's step in a period runs from the held value at the CLK rising edge, before the hold closes, to INT2's
    output when CLK falls."""
    level = post.middle(clock)
    rises = measure.crossings(time, clock, level, rising=True)
    falls = measure.crossings(time, clock, level, rising=False)
    steps, left = [], []
    for rise in rises[rises > step_time]:
        after = falls[falls > rise]
        if not after.size:
            break
        start, end = measure.sample(time, held, [rise, after[0]])
        target = float(measure.sample(time, tracked, [after[0]])[0])
        steps.append(target - start)
        left.append(target - end)
    steps, left = np.array(steps), np.array(left)
    if steps.size < 8:
        raise measure.MeasureError("fewer than 8 tracking phases after the step")
    moving = np.abs(steps) >= np.abs(steps).max() / 2
    return 100 * float(np.max(np.abs(left[moving] / steps[moving])))


def step_figures(folder):
    """Gain, overshoot and delay of an own step run, the hold's tracking, and OTA1's input common mode and VREF
    before the step."""
    data = measure.read_wrdata(Path(folder) / "step.txt", ["vout", "v(clk)", "vin", "vint", "vgcm", "v(vref)"])
    time, source = data["time"], data["vin"]
    edges = measure.crossings(time, source - post.middle(source), 0.0, rising=source[-1] > source[0])
    if edges.size != 1 or abs(source[-1] - source[0]) < 1e-3:
        raise measure.MeasureError(f"expected one input step, found {edges.size}")
    step_time = edges[0]
    before = (step_time - STEP_BASELINE, step_time - 0.1e-6)
    size = (measure.average(time, source, time[-1] - 10e-6, time[-1])
            - measure.average(time, source, *before))
    instants, values = post.strobe_samples(data)
    figures = measure.step_response(instants, values, time, data["vout"], step_time, size)
    figures["tracking_pct"] = tracking_pct(time, data["vout"], data["vint"], data["v(clk)"], step_time)
    figures["summing_cm_v"] = measure.average(time, data["vgcm"], *before)
    figures["vref_v"] = measure.average(time, data["v(vref)"], *before)
    return figures


def edge_charges(time, current, edges, before=2e-9, after=3e-9):
    """Charge that flows in a short window around each edge."""
    return np.array([measure.average(time, current, edge - before, edge + after) * (before + after)
                     for edge in edges])


def kick_figures(kicked, quiet):
    """Read error of the held output, at the CLK rising edges, from the kicks while the hold tracks and from the
    kicks that stay through phi1, against the same deck without kicks, and the charge of one kick."""
    names = ["vout", "v(clk)", "ikick", "v(kick4)"]
    data = measure.read_wrdata(Path(kicked) / "kick.txt", names)
    reference = measure.read_wrdata(Path(quiet) / "kick.txt", ["vout", "v(clk)", "v(kick4)"])
    if np.ptp(reference["v(kick4)"]) > 1e-6:
        raise measure.MeasureError(f"{quiet} is not a run without kicks")
    swing = np.ptp(data["v(kick4)"])
    if swing < 0.1:
        raise measure.MeasureError(f"{kicked} holds no kicks")
    time = data["time"]
    instants, values = post.strobe_samples(data)
    error = values - measure.sample(reference["time"], reference["vout"], instants)
    edges = np.sort(np.concatenate([measure.crossings(time, data["v(kick4)"], swing / 2, rising=True),
                                    measure.crossings(time, data["v(kick4)"], swing / 2, rising=False)]))
    charges = np.abs(edge_charges(time, data["ikick"], edges))
    if charges.size != KICK_EDGES:
        raise measure.MeasureError(f"found {charges.size} kick edges; {KICK_EDGES} are expected")
    figures = {"kick_fc": 1e15 * float(np.mean(charges))}
    for name, (start, stop) in (("track", TRACK_KICKS), ("hold", HOLD_KICKS)):
        read = (instants > (start + stop) / 2) & (instants < stop)
        if np.count_nonzero(read) < 4:
            raise measure.MeasureError(f"fewer than 4 reads in the second half of the {name} kicks")
        figures[f"{name}_error_mv"] = 1e3 * float(np.max(np.abs(error[read])))
    figures["hold_mv_per_fc"] = figures["hold_error_mv"] / figures["kick_fc"]
    figures["hold_tolerated_fc"] = READ_BAND_MV / figures["hold_mv_per_fc"]
    return figures


def overload_figures(folder):
    """Held output and integrator swings while the input is overloaded, the held output's span over the last 20 us
    of the overload, the common modes' largest move from VREF from then on, and the recovery of the held output to within 1% of full scale of its final value after the input
    returns."""
    names = ["vout", "v(clk)", "vin", "int1", "int2", "cm1", "cm2", "vcm"]
    data = measure.read_wrdata(Path(folder) / "overload.txt", names)
    time = data["time"]
    start, end = OVERLOAD
    level = measure.average(time, data["vin"], start + 1e-6, end)
    if level < 2 * FULL_SCALE_V / 5:
        raise measure.MeasureError(f"the input reaches only {1e3 * level:.0f} mV, no overload")
    instants, values = post.strobe_samples(data)
    during = (instants > start) & (instants < end)
    late = (instants > end - OVERLOAD_LATE) & (instants < end)
    if not np.any(during & (values > FULL_SCALE_V)):
        raise measure.MeasureError("the held output never passes full scale in the overload")
    inside = (time > start) & (time < end)
    returned = instants > end
    recovery, final = post.settling_time(instants[returned], values[returned], RECOVERY_BAND_V, end)
    if recovery >= post.UNSETTLED_US:
        raise measure.MeasureError("the held output does not settle after the overload")
    return {"held_max_v": float(values[during].max()), "held_late_min_v": float(values[late].min()),
            "held_late_max_v": float(values[late].max()),
            "int1_max_v": float(np.abs(data["int1"][inside]).max()),
            "int2_max_v": float(np.abs(data["int2"][inside]).max()),
            "cm_excursion_mv": 1e3 * max(float(np.abs(data[name][time > start] - VREF).max())
                                         for name in ("cm1", "cm2", "vcm")),
            "recovery_us": recovery, "final_mv": 1e3 * final}


def corner_figures(folder, corner):
    """Every figure of one corner's runs, by run."""
    folder = Path(folder)
    specs = {bench: folder / bench / "spec" / bench / corner for bench in SIGNOFF_BENCHES}
    for spec in specs.values():
        cells = spec / "cells.spice"
        if not cells.is_file() or "extracted by Magic" not in cells.read_text():
            raise BenchError(f"{cells} is missing or does not hold the extracted core")
    decks = folder / "decks"
    found = {"supply": post.supply(specs["supply"]), "startup": post.startup(specs["startup"]),
             "skew": skew.instants(skew.read(specs["skew"])), "input": input_figures(decks / "input"),
             "kick": kick_figures(decks / "kick", decks / "kick_quiet"),
             "overload": overload_figures(decks / "overload")}
    for name, (deck, _) in cases().items():
        if deck in ("interface_step.sp", "interface_load.sp"):
            found[name] = step_figures(decks / name)
    return found


def run_commit(base, corners):
    """The commit that every run of every corner was made on, from the last line of each run in its times.csv."""
    names = set()
    for corner in corners:
        path = Path(base) / corner / "times.csv"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        last = {}
        for line in path.read_text().splitlines():
            fields = line.split(",")
            if len(fields) != 3:
                raise BenchError(f"{path}: unparsed line '{line}'")
            last[fields[0]] = fields[2]
        missing = [name for name in (*SIGNOFF_BENCHES, *cases()) if name not in last]
        if missing:
            raise BenchError(f"{path} lists no run of {', '.join(missing)}")
        names.update(last[name] for name in (*SIGNOFF_BENCHES, *cases()))
    if len(names) != 1:
        raise BenchError(f"the runs were made on different commits: {', '.join(sorted(names))}")
    return names.pop()


def row_limits(path=LIMITS):
    """The gain and overshoot bounds of the specification's step rows."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    if "gain" not in rows or "overshoot" not in rows:
        raise BenchError(f"{path} lacks the gain or the overshoot row")
    return rows["gain"]["min"], rows["gain"]["max"], rows["overshoot"]["max"]


def holds(step, limits):
    """Whether a step run meets the gain and overshoot rows."""
    low, high, overshoot = limits
    return low <= step["gain"] <= high and step["overshoot_pct"] <= overshoot


def common_range(steps, limits):
    """The span of tested offsets from VREF, about 0, over which every offset meets the step rows."""
    offsets = sorted(steps)
    if 0.0 not in steps or not holds(steps[0.0], limits):
        raise BenchError("the step rows do not hold at the VREF common mode")
    centre = offsets.index(0.0)
    low = high = centre
    while low > 0 and holds(steps[offsets[low - 1]], limits):
        low -= 1
    while high < len(offsets) - 1 and holds(steps[offsets[high + 1]], limits):
        high += 1
    return offsets[low], offsets[high]


def load_range(steps, limits):
    """The largest tested load, a side, up to which every load meets the step rows and the tracking limit."""
    largest = None
    for load in sorted(steps):
        if not holds(steps[load], limits) or steps[load]["tracking_pct"] > TRACKING_LIMIT_PCT:
            break
        largest = load
    if largest is None:
        raise BenchError("the step rows or the tracking limit fail at the lightest load")
    return largest


def text(value, digits):
    return f"{value:.{digits}f}"


def offset_text(offset):
    return "VREF" if offset == 0 else f"VREF {'+' if offset > 0 else '-'} {abs(offset):.1f} V"


def tables(figures, label, limits):
    """The interface tables, one a group, from {corner: figures} of the three corners."""
    def row(about, unit, get, digits, run):
        cells = []
        for corner in CORNERS:
            value = get(figures[corner])
            cells.append(value if isinstance(value, str) else text(value, digits))
        return [f"{about} ({unit})" if unit else about] + cells + ["extracted core", run]

    def larger(prefix, suffix):
        return lambda found: max(found["input"][f"{prefix}_p_{suffix}"], found["input"][f"{prefix}_n_{suffix}"])

    groups = []
    vref_rows = [row("Average current from VREF, +80 mV at the input", "uA", lambda f: f["input"]["vref_ua"], 3,
                     "interface_input"),
                 row("Charge from VREF in the half period after CLK falls (phi1)", "fC",
                     lambda f: f["input"]["vref_phi1_fc"], 1, "interface_input"),
                 row("Charge from VREF in the half period after CLK rises (phi2)", "fC",
                     lambda f: f["input"]["vref_phi2_fc"], 1, "interface_input"),
                 row("Peak current through the 1 kohm VREF source after a CLK fall", "uA",
                     lambda f: f["input"]["vref_phi1_peak_ua"], 1, "interface_input"),
                 row("Peak current through the 1 kohm VREF source after a CLK rise", "uA",
                     lambda f: f["input"]["vref_phi2_peak_ua"], 1, "interface_input"),
                 row("VREF ripple at the pin, peak to peak, 1 kohm source", "mV",
                     lambda f: f["input"]["vref_ripple_mv"], 2, "interface_input")]
    for ohms in VREF_OHMS:
        name = f"vref_{ohms / 1e3:g}k"
        vref_rows += [row(f"DC gain with VREF through {ohms / 1e3:g} kohm", "", lambda f: f[name]["gain"], 4,
                          "interface_step"),
                      row(f"Step overshoot with VREF through {ohms / 1e3:g} kohm", "%",
                          lambda f: f[name]["overshoot_pct"], 2, "interface_step"),
                      row(f"VREF pin with VREF through {ohms / 1e3:g} kohm", "mV", lambda f: 1e3 * f[name]["vref_v"], 1,
                          "interface_step")]
    groups.append(("VREF", vref_rows))

    input_rows = [row("Switched capacitance, larger of INP and INN", "pF", larger("switched", "pf"), 3,
                      "interface_input"),
                  row("Static capacitance to a differential source, larger of INP and INN", "pF",
                      larger("static", "pf"), 1, "interface_input")]
    for offset in OFFSETS_V:
        name = f"common_{offset:+.2f}"
        input_rows.append(row(f"DC gain, input common mode at {offset_text(offset)}", "", lambda f: f[name]["gain"], 4,
                              "interface_step"))
    for offset in OFFSETS_V:
        name = f"common_{offset:+.2f}"
        input_rows.append(row(f"OTA1 input common mode, input at {offset_text(offset)}", "V",
                              lambda f: f[name]["summing_cm_v"], 3, "interface_step"))

    def span(found):
        low, high = common_range({offset: found[f"common_{offset:+.2f}"] for offset in OFFSETS_V}, limits)
        return f"{low:+.1f} to {high:+.1f}"

    input_rows.append(row("Common-mode offsets from VREF over which the gain and overshoot rows hold, of those run",
                          "V", span, 1, "interface_step"))
    groups.append(("Input", input_rows))

    def load_steps(found):
        steps = {FIXTURE_LOAD_PF: found["common_+0.00"]}
        steps.update({load: found[f"load_{load:g}p"] for load in LOADS_PF})
        return steps

    output_rows = []
    for load in (FIXTURE_LOAD_PF, *LOADS_PF):
        output_rows += [row(f"DC gain, {load:g} pF a side", "", lambda f: load_steps(f)[load]["gain"], 4,
                            "interface_step" if load == FIXTURE_LOAD_PF else "interface_load"),
                        row(f"Step overshoot, {load:g} pF a side", "%", lambda f: load_steps(f)[load]["overshoot_pct"],
                            2, "interface_step" if load == FIXTURE_LOAD_PF else "interface_load"),
                        row(f"Hold's step left at the end of phi2, {load:g} pF a side", "%",
                            lambda f: load_steps(f)[load]["tracking_pct"], 3,
                            "interface_step" if load == FIXTURE_LOAD_PF else "interface_load")]
    output_rows += [row(f"Largest load a side, of those run, with the step rows and at most {TRACKING_LIMIT_PCT:g}% "
                        "of the hold's step left", "pF", lambda f: text(load_range(load_steps(f), limits), 1), 1,
                        "interface_load"),
                    row("Charge of one kick on OUTP", "fC", lambda f: f["kick"]["kick_fc"], 1, "interface_kick"),
                    row("Read error from kicks 20 ns and 200 ns after CLK rises, while the hold tracks", "mV",
                        lambda f: f["kick"]["track_error_mv"], 3, "interface_kick"),
                    row("Read error from a kick held through phi1, per fC", "mV",
                        lambda f: f["kick"]["hold_mv_per_fc"], 3, "interface_kick"),
                    row(f"Charge held through phi1 that moves the read by {READ_BAND_MV:g} mV", "fC",
                        lambda f: f["kick"]["hold_tolerated_fc"], 2, "interface_kick")]
    groups.append(("Output", output_rows))

    groups.append(("Supply and start-up", [
        row("Supply current, transient average", "uA", lambda f: f["supply"]["idd_ua"], 1, "supply"),
        row("Valid output after the 10 us supply ramp, input at rest, VREF first", "us",
            lambda f: f["startup"]["time_us"][2], 2, "startup"),
        row("Valid output after the 10 us supply ramp, input at rest, VREF with the supply", "us",
            lambda f: f["startup"]["time_us"][3], 2, "startup"),
        row("Integrators' output common modes against VREF after start-up, largest", "mV",
            lambda f: max(f["startup"]["cm_offset_mv"], key=abs), 2, "startup"),
        row("Current from VREF through 1 kohm into the filter while VDD is still 0 V", "uA",
            lambda f: f["startup"]["vref_first_ua"], 0, "startup")]))

    groups.append(("Overload", [
        row("Held output, greatest with +300 mV at the input", "mV", lambda f: 1e3 * f["overload"]["held_max_v"], 0,
            "interface_overload"),
        row("Held output over the last 20 us of the overload, least", "mV",
            lambda f: 1e3 * f["overload"]["held_late_min_v"], 0, "interface_overload"),
        row("Held output over the last 20 us of the overload, greatest", "mV",
            lambda f: 1e3 * f["overload"]["held_late_max_v"], 0, "interface_overload"),
        row("INT1 output, largest differential swing", "V", lambda f: f["overload"]["int1_max_v"], 3,
            "interface_overload"),
        row("INT2 output, largest differential swing", "V", lambda f: f["overload"]["int2_max_v"], 3,
            "interface_overload"),
        row("Largest departure of a common mode from 0.9 V, from the overload on", "mV",
            lambda f: f["overload"]["cm_excursion_mv"], 1, "interface_overload"),
        row("Recovery to within 4 mV of the final output after the input returns to 0", "us",
            lambda f: f["overload"]["recovery_us"], 1, "interface_overload")]))

    groups.append(("Sampling instant", [
        row("K1's differential sampling instant after the CLK rising edge", "ns", lambda f: f["skew"]["k1_instant_ns"],
            2, "skew"),
        row("K3's differential sampling instant after the CLK rising edge", "ns", lambda f: f["skew"]["k3_instant_ns"],
            2, "skew"),
        row("Larger K1 to K3 skew of the two sides", "ns", lambda f: f["skew"]["skew_ns"], 2, "skew")]))

    out = [f".. Generated by blellip/interface.py (make interface) from the runs of {label}; do not edit.", ""]
    for title, lines in groups:
        out += [f".. list-table:: {title}, {label}", "   :header-rows: 1", "   :widths: 46 10 10 10 11 13", "",
                "   * - Figure"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source", "     - Run"]
        for line in lines:
            out += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
        out.append("")
    return "\n".join(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate the corners")
    run.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    run.add_argument("--cases", nargs="+", help="runs to make, in place of all; own decks need the supply run")
    run.add_argument("--jobs", type=int, default=2)
    table = commands.add_parser("table", help="write the tables from the runs")
    table.add_argument("--base", type=Path, default=BASE)
    table.add_argument("--out", type=Path, default=ROOT / "doc" / "interface.rst")
    options = parser.parse_args(arguments)
    try:
        if options.command == "run":
            names = options.cases or [*SIGNOFF_BENCHES, *cases()]
            unknown = set(names) - set(cases()) - set(SIGNOFF_BENCHES)
            if unknown:
                raise BenchError(f"no such run: {', '.join(sorted(unknown))}")
            stamp = commit()
            print(f"interface: runs on {stamp}", file=sys.stderr)
            for corner in options.corners:
                print(f"interface: {corner}", file=sys.stderr)
                run_corner(corner, names, options.jobs, stamp)
            return 0
        label = f"make interface on commit {run_commit(options.base, CORNERS)}"
        figures = {corner: corner_figures(options.base / corner, corner) for corner in CORNERS}
        options.out.write_text(tables(figures, label, row_limits()))
        print(f"interface: wrote {options.out}", file=sys.stderr)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: interface: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
