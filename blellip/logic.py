"""Logic bench: the sequencer's cocotb tests and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
TESTS = ROOT / "tests" / "logic"
COCOTB_RUNNER = TESTS / "run_cocotb.py"
RESET_BENCH = TESTS / "sequencer_reset_tb.sv"
PENDING = ROOT / "signoff" / "pending"

RESET_CASES = [
    "test_low_at_power_up", "test_high_at_power_up", "test_high_then_cleared", "test_falls", "reset_while_counting",
]

# Failing cases that signoff/pending lists, under this prefix and the case's name
MISS_PREFIX = "logic_miss_"

RESET_VERDICT = re.compile(r"^case (\w+): (pass|FAIL)\b")
RESET_SUMMARY = re.compile(r"^reset cases: (\d+) run$")


class BenchError(Exception):
    """A run or a result that can't give the count of failures."""


def cocotb_results(text):
    """Each test's verdict from cocotb's JUnit results: 'pass', 'fail' or 'skipped'."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unparsed cocotb results: {error}") from None
    verdicts = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a cocotb test case has no name")
        if name in verdicts:
            raise BenchError(f"cocotb test {name} is reported twice")
        if case.find("failure") is not None or case.find("error") is not None:
            verdicts[name] = "fail"
        elif case.find("skipped") is not None:
            verdicts[name] = "skipped"
        else:
            verdicts[name] = "pass"
    if not verdicts:
        raise BenchError("cocotb ran no test")
    return verdicts


def reset_results(text, cases=RESET_CASES):
    """Each reset case's verdict, 'pass' or 'fail', from the reset test's log."""
    verdicts = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = RESET_VERDICT.match(line)
            if not match:
                raise BenchError(f"unparsed reset case line '{line}'")
            name, verdict = match.groups()
            if name not in cases:
                raise BenchError(f"unknown reset case {name}")
            if name in verdicts:
                raise BenchError(f"reset case {name} is reported twice")
            verdicts[name] = "pass" if verdict == "pass" else "fail"
        elif line.startswith("reset cases:"):
            match = RESET_SUMMARY.match(line)
            if not match:
                raise BenchError(f"unparsed reset summary '{line}'")
            summary = int(match.group(1))
    missing = [name for name in cases if name not in verdicts]
    if missing:
        raise BenchError(f"no verdict for reset case {', '.join(missing)}")
    if summary != len(cases):
        raise BenchError(f"the reset test did not finish: summary {summary}, {len(cases)} cases")
    return verdicts


def listed_misses(text):
    """The case names that the pending list holds as known misses."""
    misses = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(MISS_PREFIX):
            misses.add(fields[0][len(MISS_PREFIX):])
    return misses


def tally(verdicts, misses):
    """The failures that count, the listed misses that failed, and listed misses that now pass."""
    failures = [name for name, verdict in verdicts.items() if verdict != "pass" and name not in misses]
    missed = [name for name, verdict in verdicts.items() if verdict != "pass" and name in misses]
    passing = [name for name, verdict in verdicts.items() if verdict == "pass" and name in misses]
    return failures, missed, passing


def run(label, command, log, cwd):
    """Run one command with its output in a log, and stop the bench if it fails."""
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    print(f"logic: {label} ran in {time.monotonic() - start:.1f} s, log {log}")
    if result.returncode != 0:
        raise BenchError(f"{label} stopped with code {result.returncode}, see {log}")


def run_cocotb(folder):
    results = folder / "cocotb_results.xml"
    results.unlink(missing_ok=True)
    command = [sys.executable, str(COCOTB_RUNNER), "--build", str(folder / "cocotb_build"), "--results", str(results)]
    run("cocotb", command, folder / "cocotb.log", TESTS)
    if not results.is_file():
        raise BenchError(f"cocotb wrote no {results.name}")
    return cocotb_results(results.read_text())


def run_reset_test(folder):
    program = folder / "sequencer_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(RTL), str(RESET_BENCH)]
    run("iverilog", command, folder / "reset_build.log", folder)
    run("reset test", ["vvp", "-n", str(program)], folder / "reset.log", folder)
    text = (folder / "reset.log").read_text()
    for line in text.splitlines():
        if RESET_VERDICT.match(line) and "FAIL" in line:
            print(f"logic: {line}")
    return reset_results(text)


def main():
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        try:
            import cocotb_tools.runner  # noqa: F401
        except ImportError:
            raise BenchError("cocotb is not installed") from None
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if not PENDING.is_file():
            raise BenchError(f"{PENDING} is missing")

        verdicts = {}
        for label, results in (("cocotb", run_cocotb(folder)), ("reset", run_reset_test(folder))):
            for name, verdict in results.items():
                if name in verdicts:
                    raise BenchError(f"{name} is both a cocotb test and a reset case")
                verdicts[name] = verdict
                print(f"logic: {label} {name}: {verdict}")

        failures, missed, passing = tally(verdicts, listed_misses(PENDING.read_text()))
        for name in missed:
            print(f"logic: {name} fails and is a listed miss in signoff/pending, so it is not counted")
        for name in passing:
            print(f"logic: note: {name} now passes, so its miss can leave signoff/pending")
        print(f"logic: {len(verdicts)} tests and cases, {len(failures)} failing, {len(missed)} listed misses")
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
