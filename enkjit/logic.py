"""The timing logic's own benches in Icarus: the self-checking bench and the reset test.

Both benches (benches/logic/) put the RTL in behavioural rings and a chain of their own and print
what they found; this module builds them with iverilog -g2012, runs them with vvp and prints the
figures: errors (row logic_bench) and unknown_outputs (row logic_reset), with the counts behind
them. A run whose printout is missing or cannot be read fails, with no figures.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/enkjit_timing.sv", "rtl/enkjit_count.sv"]
SURROUNDINGS = ["benches/logic/enkjit_surround.sv", "model/enkjit_chain.sv"]
LOGIC_TOP = "enkjit_logic_tb"
RESET_TOP = "enkjit_reset_tb"
BENCHES = {LOGIC_TOP: "benches/logic/enkjit_logic_tb.sv", RESET_TOP: "benches/logic/enkjit_reset_tb.sv"}
TIMEOUT_S = 300

CASE = re.compile(r"logic_tb: case (\w+): cycles (\d+), operating (\d+), rule cycles (\d+), reads (\d+), "
                  r"valid bits (\d+), checks (\d+), errors (\d+)")
CASE_SETUP = re.compile(r"logic_tb: case (\w+): cstart .*")
TOTAL = re.compile(r"logic_tb: cases (\d+), cycles (\d+), rule cycles (\d+), checks (\d+), errors (\d+)")
ERROR = re.compile(r"logic_tb: error at -?[0-9.]+ ns in case (\w+): .+")
RESET = re.compile(r"reset_tb: samples (\d+), valid bits (\d+), ctrl rises (\d+), unknown outputs (\d+)")
UNKNOWN = re.compile(r"reset_tb: unknown output at -?[0-9.]+ ns \(.+\): \w+")


class LogicError(RuntimeError):
    """A bench could not be built or run, or printed what cannot be read."""


@dataclass
class Case:
    name: str
    cycles: int
    operating: int
    rule_cycles: int
    reads: int
    valid_bits: int
    checks: int
    errors: int


@dataclass
class BenchResult:
    cases: list = field(default_factory=list)
    cycles: int = 0
    rule_cycles: int = 0
    checks: int = 0
    errors: int = 0


@dataclass
class ResetResult:
    samples: int
    valid_bits: int
    ctrl_rises: int
    unknown_outputs: int


def sources(top, root=ROOT):
    return [Path(root) / path for path in (*SURROUNDINGS, BENCHES[top], *RTL)]


def build(folder, top, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top, *map(str, sources(top, root))]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return target


def simulate(vvp, log):
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{vvp} ran past {TIMEOUT_S} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{vvp} exited with {result.returncode}; see {log}")
    return result.stdout


def own_lines(text, prefix):
    return [line.strip() for line in text.splitlines() if line.startswith(prefix)]


def read_bench(text):
    """The self-checking bench's printout: every line of its own must be read, the per-case
    counts must add up to the totals, and every counted error must have been printed."""
    result = BenchResult()
    total = None
    printed = {}
    setups = set()
    done = False
    for line in own_lines(text, "logic_tb:"):
        if match := CASE.fullmatch(line):
            name, *counts = match.groups()
            if any(case.name == name for case in result.cases):
                raise LogicError(f"the bench reports case {name} twice")
            result.cases.append(Case(name, *map(int, counts)))
        elif match := TOTAL.fullmatch(line):
            if total is not None:
                raise LogicError("the bench prints its totals twice")
            total = tuple(map(int, match.groups()))
        elif match := ERROR.fullmatch(line):
            printed[match.group(1)] = printed.get(match.group(1), 0) + 1
        elif match := CASE_SETUP.fullmatch(line):
            setups.add(match.group(1))
        elif line == "logic_tb: done":
            done = True
        else:
            raise LogicError(f"cannot read the bench's line {line!r}")
    if not done or total is None:
        raise LogicError("the bench did not finish (no totals or no done line)")
    if not result.cases:
        raise LogicError("the bench ran no case")
    result.cycles = sum(case.cycles for case in result.cases)
    result.rule_cycles = sum(case.rule_cycles for case in result.cases)
    result.checks = sum(case.checks for case in result.cases)
    result.errors = sum(case.errors for case in result.cases)
    summed = (len(result.cases), result.cycles, result.rule_cycles, result.checks, result.errors)
    if summed != total:
        raise LogicError(f"the cases add up to {summed}, the bench's totals are {total}")
    for case in result.cases:
        if case.name not in setups:
            raise LogicError(f"case {case.name} has no set-up line")
        if case.checks == 0:
            raise LogicError(f"case {case.name} made no check")
        if printed.get(case.name, 0) != case.errors:
            raise LogicError(f"case {case.name} counts {case.errors} errors and printed "
                             f"{printed.get(case.name, 0)}")
    if sum(printed.values()) != result.errors:
        raise LogicError("the bench printed errors of cases that it did not report")
    return result


def read_reset(text):
    summary = None
    listed = 0
    done = False
    for line in own_lines(text, "reset_tb:"):
        if match := RESET.fullmatch(line):
            if summary is not None:
                raise LogicError("the reset test prints its summary twice")
            summary = ResetResult(*map(int, match.groups()))
        elif UNKNOWN.fullmatch(line):
            listed += 1
        elif line == "reset_tb: done":
            done = True
        else:
            raise LogicError(f"cannot read the reset test's line {line!r}")
    if not done or summary is None:
        raise LogicError("the reset test did not finish (no summary or no done line)")
    if summary.samples == 0:
        raise LogicError("the reset test sampled nothing")
    if listed != summary.unknown_outputs:
        raise LogicError(f"the reset test counts {summary.unknown_outputs} unknown outputs and listed {listed}")
    return summary


def figures(bench, reset):
    values = {
        "errors": bench.errors,
        "cases": len(bench.cases),
        "cycles": bench.cycles,
        "rule_cycles": bench.rule_cycles,
        "checks": bench.checks,
    }
    for case in bench.cases:
        values[f"cycles_{case.name}"] = case.cycles
        values[f"checks_{case.name}"] = case.checks
        values[f"errors_{case.name}"] = case.errors
    values.update({
        "unknown_outputs": reset.unknown_outputs,
        "reset_samples": reset.samples,
        "reset_valid_bits": reset.valid_bits,
        "reset_ctrl_rises": reset.ctrl_rises,
    })
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = read_bench(simulate(build(folder, LOGIC_TOP), folder / "logic_tb.log"))
    reset = read_reset(simulate(build(folder, RESET_TOP), folder / "reset_tb.log"))
    for name, value in figures(bench, reset).items():
        print(f"{name} = {value}")
    if bench.errors:
        print(f"logic: {bench.errors} errors; each is listed in {folder / 'logic_tb.log'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
