"""Model bench: the corner's block figures through the z-domain model, against transistor runs"""

import functools
import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

from . import measure, model, post, skew
from .decks import ROOT, BenchError, deck_body, deck_text, environment, execute, missing_blocks, printed_values, run

BENCHES = ROOT / "benches"
CHARGES = BENCHES / "charges.sp"
STEP = BENCHES / "step.sp"
RIPPLE = BENCHES / "ripple.sp"

CHARGE_FIGURES = model.UNIT_FIGURES + model.K3_FIGURES

# Widest output common-mode error that still leaves the OTA at its operating point
CM_LIMIT_MV = 50

# Bench parameter that selects the transistor ripple case of a run
CASE_VARIABLE = "SIGNOFF_RIPPLE_CASE"

# Block decks and the figures that each must print
DECKS = {
    "charges": (CHARGES, CHARGE_FIGURES),
    "ota": (BENCHES / "ota.sp", ["vocm_mv", "a0_db", "gbw_mhz"]),
    "switch": (BENCHES / "switch.sp", ["ron_kohm"]),
    "aa": (BENCHES / "aa.sp", ["r_side_ohm", "f3db_khz"]),
    "hold": (BENCHES / "hold.sp", ["gain_error_pct"]),
    "nogen": (BENCHES / "nogen.sp", ["phase_loss_ns"]),
    "skew": (BENCHES / "skew.sp", skew.BOTH_NAMES),
}

# Clock of the clock generator's deck: first rising edge at half swing, 10 ns delay and 1 ns edges
NOGEN_CLOCK_RISE_NS = 10.5

# Switch instants that the model takes, each from the clock edge that leads it: the measure's name, the
# parameter's name and whether it follows the falling edge
EDGES = (("phi2_rise", "hold_close_ns", False), ("phi2e_fall", "s2_ns", True), ("phi2_fall", "hold_open_ns", True))

MEASURED = re.compile(r"^\s*(phi\w+)\s*=\s*(\S+)")

# Half a clock period, in ns
HALF_PERIOD_NS = model.HALF_PERIOD_NS


def phase_edges(text):
    """Switch instants in ns after the clock's rising edge, from the clock generator's edge measures.

    Each measure is printed once for every period that the deck measures, and every period must agree.
    """
    found = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    period_ns = 1e9 * model.PERIOD
    edges = {}
    for measure_name, name, falling in EDGES:
        if measure_name not in found:
            raise BenchError(f"the clock log has no measure {measure_name}")
        delays = []
        for word in found[measure_name]:
            try:
                instant = float(word) * 1e9
            except ValueError:
                raise BenchError(f"unparsed value of {measure_name}: '{word}'") from None
            lead = HALF_PERIOD_NS if falling else 0.0
            delays.append(lead + (instant - NOGEN_CLOCK_RISE_NS - lead) % period_ns)
        if max(delays) - min(delays) > 0.05:
            raise BenchError(f"{measure_name} moves by {max(delays) - min(delays):.3f} ns between periods")
        edges[name] = sum(delays) / len(delays)
    return edges


def block_figures(name, text):
    """One block deck's figures from its log, with the switch instants of the clock generator's, and the sampling
    instants in place of the skew deck's raw figures."""
    names = DECKS[name][1]
    try:
        figures = printed_values(text, names)
        if name == "nogen":
            figures.update(phase_edges(text))
        if name == "skew":
            figures = skew.both_instants(figures)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return figures


def block_logs(header, netlist, folder, label, names=None):
    """Figures of the block decks named, or of every one. The skew deck moves both inputs at once, as the ripple
    does."""
    figures = {}
    for name in names or DECKS:
        deck = DECKS[name][0]
        text = deck_text(deck, header, netlist, missing_blocks(deck, netlist))
        if name == "skew":
            text = skew.both_sides_deck(text)
        path = Path(folder) / deck.name
        path.write_text(text)
        figures[name] = block_figures(name, execute(path, label))
    return figures


# Folder beside a bench's run folders that holds the block figures its runs share
SHARED_FOLDER = "shared_blocks"

# Header lines that change from run to run of one corner but not what a block deck gives: comments, the ripple case
# and the seed, which only mismatch draws on
RUN_ONLY = re.compile(r"^\s*(\*|\.param\s+ripple_case\s*=|\.option\s+seed\s*=)", re.IGNORECASE)


def corner_key(header, netlist, names):
    """Digest of all that the named block decks' figures depend on: the header less its run-only lines, the cells,
    and each deck with the circuits that it includes."""
    digest = hashlib.sha256()
    for path in (header, netlist):
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        for line in path.read_text().splitlines():
            if not RUN_ONLY.match(line):
                digest.update(line.encode() + b"\n")
    for name in names:
        title, body, circuits = deck_body(DECKS[name][0])
        digest.update("\n".join([name, title] + body).encode())
        for circuit in circuits:
            digest.update(circuit.read_bytes())
    return digest.hexdigest()[:24]


def shared_store(header, netlist, folder, names):
    """The file that keeps the named block decks' figures for every run of the bench with the same inputs, and
    whether this run is the first to claim it."""
    store = Path(folder).parent / SHARED_FOLDER
    store.mkdir(exist_ok=True)
    path = store / f"{corner_key(header, netlist, names)}.json"
    try:
        os.close(os.open(path.with_suffix(".claim"), os.O_CREAT | os.O_EXCL | os.O_WRONLY))
    except FileExistsError:
        return path, False
    return path, True


def shared_blocks(path, compute, folder, label):
    """The shared block figures, or this run's own, kept for the others, when no run has kept them yet.

    A run that finds none computes them itself, so that no figure depends on the order in which the runs finish.
    """
    if path.is_file():
        kept = json.loads(path.read_text())
        print(f"{label}: {', '.join(kept['figures'])} figures from run {kept['run']}", file=sys.stderr)
        return kept["figures"]
    figures = compute()
    partial = path.with_name(f"{path.stem}.{os.getpid()}.part")
    partial.write_text(json.dumps({"run": Path(folder).name, "figures": figures}))
    os.replace(partial, path)
    return figures


def parameters(figures, a0_second_db=None):
    """The model's parameters from the block decks' figures."""
    charges, ota, aa, nogen = figures["charges"], figures["ota"], figures["aa"], figures["nogen"]
    if abs(ota["vocm_mv"]) > CM_LIMIT_MV:
        raise BenchError(f"the OTA's output common mode is {ota['vocm_mv']:.1f} mV, beyond {CM_LIMIT_MV} mV of VREF")
    coefficients = model.Coefficients.from_charges(charges)

    # Anti-aliasing node a side less the K1 branch, from the corner with K1 on it
    branch_pf = 0.5e-3 * (charges["k1p_ff"] + charges["k1n_ff"])
    total_pf = 1e12 / (2 * math.pi * aa["f3db_khz"] * 1e3 * (aa["r_side_ohm"] + model.SOURCE_OHM))
    return model.Parameters(
        coefficients=coefficients,
        unit_ff=(charges["ca_p_ff"] + charges["ca_n_ff"]) / (2 * model.UNITS["ca"]),
        a0_db=ota["a0_db"],
        a0_second_db=a0_second_db,
        gbw_mhz=ota["gbw_mhz"],
        ron_kohm=figures["switch"]["ron_kohm"],
        phase_ns=HALF_PERIOD_NS - nogen["phase_loss_ns"],
        r_side_ohm=aa["r_side_ohm"],
        source_ohm=model.SOURCE_OHM,
        node_pf=total_pf - branch_pf,
        hold_ratio=1 + figures["hold"]["gain_error_pct"] / 100,
        k1_instant_ns=figures["skew"]["k1_instant_ns"],
        k3_instant_ns=figures["skew"]["k3_instant_ns"],
        **{name: nogen[name] for _, name, _ in EDGES})


def notch_figures(corner):
    """The model's attenuation at fclk/8 for each ripple case and at the worst of the swept edge phases, and the
    worst of all."""
    notches = model.notch_db(corner)
    values = {f"model_atten_{name}_db": value for name, value in notches.items()}
    worst, phase = model.sweep(corner)
    values["model_sweep_atten_db"] = worst
    values["model_sweep_phase_ns"] = phase
    values["model_atten_db"] = min(worst, *notches.values())
    return values


def corner_figures(corner):
    """The model's parameters and the figures of its charges at the corner, which every run prints."""
    taus = model.time_constants(corner)
    left = model.residues(corner)
    c = corner.coefficients
    zero = model.zero_frequency(c, s2_delay=model.s2_delay(corner))
    return {
        "model_atten_strobe_db": model.attenuation_db(c, corner.a0, corner.a0_second),
        "zero_khz": zero / 1e3,
        "zero_error_pct": 100 * (zero / model.RIPPLE - 1),
        "a0_db": corner.a0_db,
        "gbw_mhz": corner.gbw_mhz,
        "ron_kohm": corner.ron_kohm,
        "r_side_ohm": corner.r_side_ohm,
        "node_pf": corner.node_pf,
        "input_loss_pct": 100 * model.input_loss(corner),
        "phase_ns": corner.phase_ns,
        "k1_instant_ns": corner.k1_instant_ns,
        "k3_instant_ns": corner.k3_instant_ns,
        "k1_k3_skew_ns": corner.k1_instant_ns - corner.k3_instant_ns,
        "s2_ns": corner.s2_ns,
        "hold_open_ns": corner.hold_open_ns,
        "hold_ratio": corner.hold_ratio,
        "unit_ff": corner.unit_ff,
        "k1_k4": c.k1 / c.k4,
        "k6": c.k6,
        "k4_k5": c.k4 * c.k5,
        "s2_path_ppm": 1e6 * c.s2_path,
        "feedthrough_ppm": 1e6 * c.feedthrough,
        "tau_int1_ns": 1e9 * taus["int1"],
        "tau_int2_ns": 1e9 * taus["int2"],
        "residue_int1_ppm": 1e6 * left["int1"],
        "residue_int2_ppm": 1e6 * left["int2"],
        "residue_k1_ppm": 1e6 * left["k1"],
    }


def results(corner, step_gain):
    """The model's figures at the corner and its DC gain against the transistor step's."""
    transfer = model.transfer(corner)
    model_gain = transfer.dc_gain()
    if abs(step_gain) < 1:
        raise BenchError(f"the transistor step's gain is {step_gain:.4g}")
    return {
        "f3db_khz": transfer.f3db_hz() / 1e3,
        "peaking_db": transfer.peaking_db(),
        "gain_error_pct": 100 * abs(model_gain - step_gain) / abs(step_gain),
        "model_gain": model_gain,
        "step_gain": step_gain,
        **notch_figures(corner),
        **corner_figures(corner),
    }


def case_results(corner, case, ripple_atten_db):
    """The model's notch in one ripple case against the transistor ripple run's."""
    name = model.RIPPLE_CASES[case].name
    notch = model.ripple_attenuation_db(corner, model.RIPPLE_CASES[case])
    return {
        "notch_error_db": abs(notch - ripple_atten_db),
        "model_less_ripple_db": notch - ripple_atten_db,
        "ripple_atten_db": ripple_atten_db,
        f"ripple_atten_{name}_db": ripple_atten_db,
        f"model_atten_{name}_db": notch,
        "ripple_case": case,
        **corner_figures(corner),
    }


def ripple_case():
    """The transistor ripple case of this run, or None for the run without one."""
    word = os.environ.get(CASE_VARIABLE)
    if word is None:
        return None
    try:
        number = float(word)
    except ValueError:
        raise BenchError(f"{CASE_VARIABLE} is not a number: '{word}'") from None
    if number not in range(len(model.RIPPLE_CASES)):
        raise BenchError(f"{CASE_VARIABLE} = {word} names no ripple case; the cases are 0 to "
                         f"{len(model.RIPPLE_CASES) - 1}")
    return int(number)


def step_gain(header, netlist, folder):
    """DC gain of the whole filter's transistor step, measured as the step bench's post-processing does."""
    run(STEP, header, netlist, folder, "model", missing_blocks(STEP, netlist))
    try:
        return post.step(Path(folder))["gain"]
    except measure.MeasureError as error:
        raise BenchError(f"step: {error}") from None


def ripple_deck(text, case):
    """A ripple deck's text set to one case."""
    text, count = re.subn(r"(?m)^\.param ripple_case=\S+$", f".param ripple_case={case}", text)
    if count != 1:
        raise BenchError("the ripple deck needs exactly one '.param ripple_case=' line")
    return text


def ripple_atten(header, netlist, folder, case):
    """Attenuation at fclk/8 of the transistor ripple run of one case."""
    path = Path(folder) / RIPPLE.name
    path.write_text(ripple_deck(deck_text(RIPPLE, header, netlist, missing_blocks(RIPPLE, netlist)), case))
    execute(path, "model")
    try:
        return post.ripple(Path(folder))["atten_db"]
    except measure.MeasureError as error:
        raise BenchError(f"ripple: {error}") from None


def corner_parameters(store, header, netlist, folder):
    """The model's parameters from the block figures that the corner's runs share."""
    compute = functools.partial(block_logs, header, netlist, folder, "model")
    return parameters(shared_blocks(store, compute, folder, "model"))


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        case = ripple_case()
        label = "the step" if case is None else f"ripple case {case}"
        print(f"model: {os.environ.get('SIGNOFF_CORNER', 'no corner')}, {label}", file=sys.stderr)

        # Share the block figures between the runs of one corner
        # The run that claims them first computes them before its transient, and the others read them after theirs.
        store, first = shared_store(header, netlist, folder, DECKS)
        corner = corner_parameters(store, header, netlist, folder) if first else None

        # Run the step for the locked rows, or one ripple case for its notch row
        if case is None:
            step = step_gain(header, netlist, folder)
            values = results(corner or corner_parameters(store, header, netlist, folder), step)
        else:
            atten_db = ripple_atten(header, netlist, folder, case)
            values = case_results(corner or corner_parameters(store, header, netlist, folder), case, atten_db)
    except (BenchError, model.ModelError) as error:
        print(f"error: model: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
