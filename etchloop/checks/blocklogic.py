import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from etchloop.checks import read_text

PROGRAM = "python -m etchloop.checks.blocklogic"
MODEL = "block/comparator_model.v"
BENCH = "block/comparator_bench.v"
CELLS = "cells"
FOLDER = "build/block/logic"

VECTORS = 2 ** 16
SHOWN = 20

# vvp runs every vector in about two seconds, so a run still going at this
# ceiling is stuck, and fails
TIME_LIMIT = 300

SUMMARY = re.compile(r"comparator_bench: vectors (\d+), mismatching (\d+), outputs at x or z (\d+), late (\d+)")
MISMATCH = re.compile(
    r"mismatch at A [0-9a-fxz]{2} B [0-9a-fxz]{2}: EQ [01xz] EQ_N [01xz] PAR [01xz] PAR_N [01xz], "
    r"model EQ [01xz] EQ_N [01xz] PAR [01xz] PAR_N [01xz]"
)
MORE = re.compile(r"([1-9]\d*) more mismatching vectors")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    vectors: int
    mismatching: int
    unknown: int
    late: int
    shown: tuple
    more: int

    def problems(self):
        found = []
        if self.vectors != VECTORS:
            found.append(f"{self.vectors} vectors, not {VECTORS}")
        if self.mismatching:
            found.append(f"{self.mismatching} mismatching {plural(self.mismatching, 'vector')}")
        if self.unknown:
            found.append(f"{self.unknown} {plural(self.unknown, 'output')} at x or z")
        if self.late:
            found.append(f"{self.late} {plural(self.late, 'vector')} with an output moving in the second half of the wait")
        return found

    def summary(self):
        return (f"{self.vectors} vectors, {self.mismatching} mismatching, "
                f"{self.unknown} outputs at x or z, {self.late} late")


def plural(count, word):
    return word if count == 1 else word + "s"


def read_output(text):
    """The bench's counts and its failing vectors, or LogicError when the output is cut off or garbled."""
    if not text.strip():
        raise LogicError("the bench printed nothing, so its last line is missing")
    if not text.endswith("\n"):
        raise LogicError(f"the bench's last line is cut off: {text.splitlines()[-1]!r}")
    lines = text.splitlines()
    summary = SUMMARY.fullmatch(lines[-1])
    if summary is None:
        raise LogicError(f"the bench's last line is not its counts: {lines[-1]!r}")
    vectors, mismatching, unknown, late = (int(value) for value in summary.groups())
    shown = []
    more = 0
    for number, line in enumerate(lines[:-1], 1):
        if MISMATCH.fullmatch(line) and not more:
            shown.append(line)
            continue
        rest = MORE.fullmatch(line)
        if rest and not more and number == len(lines) - 1:
            more = int(rest.group(1))
            continue
        raise LogicError(f"the bench printed an unparsed line {number}: {line!r}")
    # the counts must agree with the lines above them
    if len(shown) != min(mismatching, SHOWN) or more != max(mismatching - SHOWN, 0):
        tail = f" and {more} more" if more else ""
        raise LogicError(f"the bench counts {mismatching} mismatching vectors but shows {len(shown)}{tail}")
    if mismatching > vectors or unknown > 4 * vectors or late > vectors:
        raise LogicError(f"the bench's counts do not fit its {vectors} vectors: {lines[-1]!r}")
    return Result(vectors, mismatching, unknown, late, tuple(shown), more)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise LogicError(f"{name} is not on PATH")
    return found


def sources(root, netlist):
    root = Path(root)
    read_text(netlist, "netlist", LogicError)
    for path in (MODEL, BENCH):
        read_text(root / path, "source", LogicError, path)
    cells = sorted((root / CELLS).glob("etchloop_hv__*.v"))
    if not cells:
        raise LogicError(f"{CELLS}/ holds no cell models etchloop_hv__*.v")
    # the bench comes first, so that its timescale also holds for a netlist without one
    return [root / BENCH, root / MODEL, Path(netlist), *cells]


def execute(command, folder, log, limit):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish within {limit} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def first_line(text):
    lines = text.strip().splitlines()
    return lines[0] if lines else "no output"


def run(netlist, root=".", folder=None, limit=TIME_LIMIT):
    """Compiles the netlist with the cells' models, the comparator model and the bench, and runs every vector."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    files = [str(path.resolve()) for path in sources(root, netlist)]
    folder = Path(folder) if folder else Path(root) / FOLDER
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    binary = "comparator_bench.vvp"
    compiled = execute([iverilog, "-gspecify", "-o", binary, *files], folder, "iverilog.log", limit)
    if compiled.returncode != 0 or not (folder / binary).is_file():
        raise LogicError(f"iverilog failed with exit code {compiled.returncode}: "
                         f"{first_line(compiled.stderr or compiled.stdout)} (log {folder / 'iverilog.log'})")
    simulated = execute([vvp, "-n", binary], folder, "vvp.log", limit)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise LogicError(f"vvp failed with exit code {simulated.returncode}: "
                         f"{first_line(simulated.stderr or simulated.stdout)} (log {folder / 'vvp.log'})")
    return read_output(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("netlist", help="the comparator's netlist, such as build/block/final.v")
    parser.add_argument("--root", default=".")
    parser.add_argument("--folder", help=f"run folder, by default {FOLDER} under the root")
    args = parser.parse_args(argv)
    try:
        result = run(args.netlist, args.root, args.folder)
    except LogicError as error:
        print(f"{args.netlist}: FAIL, {error}")
        return 1
    for line in result.shown:
        print(line)
    if result.more:
        print(f"{result.more} more mismatching vectors")
    problems = result.problems()
    if problems:
        print(f"{args.netlist}: FAIL, {result.summary()}; {'; '.join(problems)}")
        return 1
    print(f"{args.netlist}: ok, {result.summary()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
