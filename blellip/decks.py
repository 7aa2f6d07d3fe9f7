"""Bench decks on the sign-off models and cells"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CIRCUIT_INCLUDE = re.compile(r"^\s*\.include\s+\S*\.\./circuits/", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class BenchError(Exception):
    """A run or a log that can't give the figures asked for."""


def deck_body(deck):
    """Title and body of a deck, with the files that it includes from beside it taken in line.

    Returns the title, the body lines less the includes of the circuits, and the circuit files that it includes.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} has no title line")
    body, circuits = [], []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and CIRCUIT_INCLUDE.match(line):
            circuits.append((deck.parent / match.group(1)).resolve())
        elif match:
            _, inner, inner_circuits = deck_body(deck.parent / match.group(1))
            body += inner
            circuits += inner_circuits
        else:
            body.append(line)
    return lines[0], body, circuits


def subcircuits(path, seen=None):
    """Every subcircuit of a circuit file and of the circuit files that it includes, by name, in order."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found, current = {}, None
    for line in path.read_text().splitlines():
        include = INCLUDE.match(line)
        if include and current is None:
            found.update(subcircuits(path.parent / include.group(1), seen))
            continue
        start = SUBCIRCUIT.match(line)
        if start:
            current = [line]
            name = start.group(1).lower()
        elif current is not None:
            current.append(line)
            if ENDS.match(line):
                found[name] = "\n".join(current)
                current = None
    return found


def defined(netlist):
    """Names of the subcircuits that a netlist defines."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    return {match.group(1).lower() for match in map(SUBCIRCUIT.match, netlist.read_text().splitlines()) if match}


def missing_blocks(deck, netlist):
    """Subcircuits of the circuits that a deck includes which the sign-off cells don't define, as SPICE text."""
    cells = defined(netlist)
    blocks = {}
    for path in deck_body(deck)[2]:
        for name, text in subcircuits(path).items():
            if name not in cells:
                blocks.setdefault(name, text)
    return "\n".join(blocks.values())


def deck_text(deck, header, netlist, blocks=""):
    """A bench deck on the sign-off models and cells.

    Its title comes first, then the header and the cells, then any blocks that the cells lack, then its body less
    its own includes of the circuits, which the cells replace.
    """
    title, body, _ = deck_body(deck)
    lines = [title, f".include {header}", f".include {netlist}"]
    if blocks:
        lines.append(blocks)
    return "\n".join(lines + body) + "\n"


def printed_values(text, names):
    """The values that a log printed as 'name = number', one for each name asked for.

    A figure that a measure reports and a print repeats counts once, when both agree.
    """
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise BenchError(f"the run reported '{line.strip()}'")
        if "transient op started" in line.lower():
            raise BenchError("the operating point did not converge and fell back to a transient one")
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no line '{name} = number' was printed")
        numbers = []
        for word in found[name]:
            try:
                numbers.append(float(word))
            except ValueError:
                raise BenchError(f"unparsed value of {name}: '{word}'") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{name} is {numbers[0] if len(numbers) == 1 else numbers}")
        if any(not math.isclose(value, numbers[0], rel_tol=1e-6, abs_tol=1e-12) for value in numbers):
            raise BenchError(f"{name} was printed {len(numbers)} times with different values")
        values[name] = numbers[0]
    return values


def execute(path, label):
    """Run a deck file in batch mode in its folder, keep its log beside it, and return the log."""
    path = Path(path)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    print(f"{label}: {path.name} ran in {time.monotonic() - start:.0f} s", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {path.name}")
    return log


def run(deck, header, netlist, folder, label, blocks=""):
    """Run one deck in the folder on the sign-off models and cells, and return its log."""
    path = Path(folder) / Path(deck).name
    path.write_text(deck_text(deck, header, netlist, blocks))
    return execute(path, label)


def simulate(deck, header, netlist, folder, names, label="mismatch", blocks=""):
    """Run one deck and return the figures asked for."""
    return printed_values(run(deck, header, netlist, folder, label, blocks), names)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value
