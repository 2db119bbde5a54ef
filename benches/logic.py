#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "calsearch.sv"
TB = ROOT / "tb"
TESTS = ("reset_puts_every_trim_pin_high", "edges_without_noise_log2n_0", "edges_with_noise_log2n_5",
         "mismatch_typical_log2n_5", "mismatch_large_step_log2n_4", "ties_log2n_2", "range_end_log2n_3",
         "log2n_above_6_counts_as_6", "fine_range_change_clears_the_codes")
MINUTES = 10


class BenchError(RuntimeError):
    """The bench could not run or its output could not be read; never a pass."""


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode} (see {log})")
    return done.stdout


def verdicts(results, expected):
    """Pass or fail of each cocotb test in a JUnit results file. Every expected test must report
    exactly once, and no other."""
    try:
        cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    except (ElementTree.ParseError, OSError) as garbled:
        raise BenchError(f"cocotb's results {results} cannot be read: {garbled}") from None
    found = {}
    for case in cases:
        name = case.get("name")
        if name in found:
            raise BenchError(f"test {name} reported twice")
        found[name] = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
    if set(found) != set(expected):
        raise BenchError(f"cocotb ran {sorted(found)}, not {sorted(expected)}")
    return found


def unknown_count(text):
    """The reset test's count of output bits seen at x or z, from its one printed line."""
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    samples = re.findall(r"(?m)^samples = (\d+)$", text)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise BenchError("the reset test printed no single count over its samples")
    return int(found[0])


def cocotb_failures(work):
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    run([sys.executable, str(TB / "run_cocotb.py"), str(work), str(results)], work / "cocotb.log", ROOT)
    passed = verdicts(results, TESTS)
    for name in TESTS:
        print(f"{name} {'passed' if passed[name] else 'FAILED'}", file=sys.stderr)
    return sum(not ok for ok in passed.values())


def unknown_outputs(work):
    image = work / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_test.sv"), str(RTL)], work / "iverilog.log", ROOT)
    return unknown_count(run(["vvp", "-n", str(image)], work / "reset_test.log", work))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = cocotb_failures(work)
        unknown = unknown_outputs(work)
    except (BenchError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
