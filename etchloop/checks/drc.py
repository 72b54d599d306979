import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from etchloop import arrays
from etchloop.cells import cell_modules
from etchloop.checks import read_layout

# a small layout takes seconds and the abutment array under a minute, so a run
# still going at this ceiling is stuck, and fails
TIME_LIMIT = 1800

SETS = ("cells", "tests", "abutment", "block")
# the routed release 1 block that make block streams
BLOCK = "comparator"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    x: float
    y: float

    def __str__(self):
        return f"{self.rule} {self.cell} at {um(self.x)}, {um(self.y)}"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def top_cell(gds):
    """The name of the one top cell of a GDS, which must hold shapes."""
    layout = read_layout(gds, DeckError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeckError(f"layout {gds} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise DeckError(f"layout {gds} holds no shapes")
    return tops[0].name


def marker(value):
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_box():
        return value.box()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_path():
        return value.path().bbox()
    return None


def database(report):
    report = Path(report)
    if not report.is_file():
        raise DeckError(f"report {report} is missing")
    result = rdb.ReportDatabase("")
    try:
        result.load(str(report))
    except RuntimeError as error:
        raise DeckError(f"report {report} cannot be read: {error}") from None
    if result.top_cell_name == "" or not list(result.each_category()):
        raise DeckError(f"report {report} has no top cell or no rule categories")
    return result


def violations(result, report):
    found = []
    for item in result.each_item():
        category = result.category_by_id(item.category_id())
        cell = result.cell_by_id(item.cell_id())
        if category is None or cell is None:
            raise DeckError(f"report {report} has an item without a rule or a cell")
        box = db.DBox()
        for value in item.each_value():
            shape = marker(value)
            if shape is not None:
                box += shape
        if box.empty():
            raise DeckError(f"report {report} has a {category.name()} item without a marker")
        centre = box.center()
        found.append(Violation(category.name(), cell.name(), round(centre.x, 4), round(centre.y, 4)))
    return sorted(found, key=lambda v: (v.rule, v.cell, v.y, v.x))


def read_report(report):
    """Every marker of a KLayout report database, as a rule, a cell and the marker's centre."""
    return violations(database(report), report)


def run(deck, gds, report, limit=TIME_LIMIT):
    """Runs one deck on one GDS in KLayout batch mode and reads its report."""
    deck, gds, report = Path(deck), Path(gds), Path(report)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError("klayout is not on PATH")
    if not deck.is_file():
        raise DeckError(f"deck {deck} is missing")
    top = top_cell(gds)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = report.with_suffix(".log")
    command = [klayout, "-b", "-r", str(deck.resolve()), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    try:
        done = subprocess.run(command, cwd=report.parent, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.name} on {gds.name} did not finish within {limit} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    # KLayout writes the report of a deck that stopped on a Ruby error, and a
    # deck that rescues its own error can still exit 0
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    if done.returncode != 0 or errors:
        lines = errors or output.strip().splitlines()[-1:] or ["no output"]
        raise DeckError(f"{deck.name} on {gds.name} failed with exit code {done.returncode}: {lines[0]} (log {log})")
    result = database(report)
    if result.top_cell_name != top:
        raise DeckError(f"report {report} is of cell {result.top_cell_name}, not {top}")
    return violations(result, report)


def layouts(root, sets):
    root = Path(root)
    chosen = {}
    if "cells" in sets:
        for name in sorted(cell_modules()):
            chosen[name] = root / "build" / "gds" / f"{name}.gds"
    if "tests" in sets:
        for name in arrays.LAYOUTS:
            chosen[name] = root / "build" / "tests" / f"{name}.gds"
    if "abutment" in sets:
        chosen[arrays.ABUTMENT] = root / "build" / "tests" / f"{arrays.ABUTMENT}.gds"
    if "block" in sets:
        chosen[BLOCK] = root / "build" / "block" / f"{BLOCK}.gds"
    return chosen


def judge(deck, name, gds, folder):
    # one folder a layout, so that parallel runs share nothing
    place = folder / name
    shutil.rmtree(place, ignore_errors=True)
    try:
        return name, run(deck, gds, place / "report.lyrdb"), None
    except DeckError as error:
        return name, [], str(error)


def sets_of(text):
    chosen = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in chosen if word not in SETS]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"layout sets are {', '.join(SETS)}, not {text!r}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.checks.drc")
    parser.add_argument("deck")
    parser.add_argument("gds", nargs="*", help="layouts to check instead of the standard set")
    parser.add_argument("--layouts", type=sets_of, default=list(SETS))
    parser.add_argument("--root", default=".")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    if args.gds:
        chosen = {Path(gds).stem: Path(gds) for gds in args.gds}
        if len(chosen) < len(args.gds):
            parser.error("two layouts share a name, and their reports would share a folder")
    else:
        chosen = layouts(args.root, args.layouts)
    folder = Path(args.root) / "build" / "drc" / deck.stem
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(lambda entry: judge(deck, *entry, folder), chosen.items()))
    dirty = failed = total = 0
    for name, found, error in results:
        if error:
            failed += 1
            print(f"{name}: FAIL, {error}")
            continue
        for violation in found:
            print(violation)
        total += len(found)
        dirty += bool(found)
        print(f"{name}: {len(found)} violations")
    print(f"{deck.name}: {len(results)} layouts, {dirty} with violations ({total} in all), {failed} not checked")
    return 1 if dirty or failed else 0


if __name__ == "__main__":
    sys.exit(main())
