import argparse
import contextlib
import csv
import io
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from etchloop import build, characterise, compare, sizingdoc, spice
from etchloop.cells import cell_modules
from etchloop.checks import contacts, ratio, switching
from etchloop.pcell import MODELS

PROGRAM = "python -m etchloop.sizing"
SIZES = Path("cells/sizes.toml")
REPORTS = Path("reports/sizing")
RUN = REPORTS / "run.toml"
DOCUMENT = Path("doc/sizing.rst")
WORK = Path("build/sizing")
CONFIGURATION = "signoff/etchloop.toml"
LENGTH = 0.5
MARGIN = 1.5
FIGURES = ("delay", "energy", "area")
CORNERS = ("tt", "ss")
FS_TEMPERATURES = (-40.0, 125.0)
FS_SUPPLIES = (3.0, 3.6)
# Candidates of one cell in one deck of the fs points. The same bench runs
# each candidate alone, because its transients share one time step, so a
# deck of 16 candidates took 264 s at tt against 3.5 s for one candidate alone.
BATCH = 8
# the figures of the re-simulated choice may drift from its committed row by no more than this
AGREEMENT = 0.01

# the grid, in the order that names a candidate; the committed sizes lie on it
DCVSL_AXES = {
    "tree_a": (0.6, 0.72, 0.85),
    "tree_b": (0.6, 0.72, 0.85),
    "load": (0.42, 0.5, 0.6),
    "inverter_n": (0.55, 0.75, 0.85),
    "inverter_p": (0.7, 0.88, 1.05),
}
GRID = {
    "etchloop_hv__inv_1": {
        "n": (0.42, 0.5, 0.6, 0.75, 0.85),
        "p": (0.6, 0.75, 0.9, 1.05),
    },
    "etchloop_hv__dand2_1": DCVSL_AXES,
    "etchloop_hv__dxor2_1": DCVSL_AXES,
}


class SizingError(Exception):
    pass


def ratioed(cell):
    """A cell with cross-coupled loads, which the ratio margin and the fs switching bench bind."""
    return cell in ratio.CELLS


@dataclass(frozen=True)
class Candidate:
    cell: str
    widths: tuple

    @property
    def label(self):
        short = self.cell.split("__", 1)[-1]
        return f"{short}__" + "_".join(f"{round(width * 1000)}" for _, width in self.widths)

    def sizes(self):
        return {axis: {"w": width, "l": LENGTH} for axis, width in self.widths}

    def words(self):
        return ", ".join(f"{axis} {width:g}" for axis, width in self.widths)


def grid(cell):
    if cell not in GRID:
        raise SizingError(f"{cell} has no sizing grid")
    axes = GRID[cell]
    return [Candidate(cell, tuple(zip(axes, values))) for values in product(*axes.values())]


def neighbours(candidate):
    """The candidates one grid step up and down on each axis, those that lie on the grid."""
    axes = GRID[candidate.cell]
    found = []
    for index, (axis, width) in enumerate(candidate.widths):
        values = axes[axis]
        position = values.index(width)
        for step in (-1, +1):
            if 0 <= position + step < len(values):
                widths = list(candidate.widths)
                widths[index] = (axis, values[position + step])
                found.append(Candidate(candidate.cell, tuple(widths)))
    return found


def locate(cell, table):
    """The committed sizes of `cell` in a sizes table, as a candidate of its grid."""
    if cell not in table:
        raise SizingError(f"{SIZES} has no sizes of {cell}")
    widths = []
    for axis, values in GRID[cell].items():
        size = table[cell].get(axis)
        if not isinstance(size, dict) or "w" not in size:
            raise SizingError(f"{SIZES} gives {cell} no {axis} width")
        if not math.isclose(size.get("l", math.nan), LENGTH, abs_tol=1e-9):
            raise SizingError(f"{SIZES} gives {cell} {axis} a length of {size.get('l')}, not the grid's {LENGTH} um")
        on_grid = [value for value in values if math.isclose(value, size["w"], abs_tol=5e-4)]
        if not on_grid:
            raise SizingError(f"{cell} {axis} W {size['w']} is not on the grid ({', '.join(f'{value:g}' for value in values)})")
        widths.append((axis, on_grid[0]))
    extra = sorted(set(table[cell]) - set(GRID[cell]))
    if extra:
        raise SizingError(f"{SIZES} gives {cell} sizes that the grid does not vary: {', '.join(extra)}")
    return Candidate(cell, tuple(widths))


def sizes_text(table, chosen=()):
    """A sizes table in the committed file's form, with the chosen candidates' widths."""
    table = {cell: dict(sizes) for cell, sizes in table.items()}
    for candidate in chosen:
        table[candidate.cell] = candidate.sizes()
    lines = []
    for cell, sizes in table.items():
        lines.append(f"[{cell}]")
        for key, size in sizes.items():
            lines.append(f"{key} = {{{', '.join(f'{name} = {value:g}' for name, value in size.items())}}}")
        lines.append("")
    return "\n".join(lines)


# ranking

@dataclass
class Outcome:
    """One candidate's figures: the three ratios against the kit and the constraints."""

    candidate: Candidate
    delay: float
    energy: float
    area: float
    margin: float = math.nan
    margin_case: str = ""
    switching: bool | None = None
    switch_margin_v: float = math.nan
    switch_worst: str = ""
    details: dict = field(default_factory=dict)

    def ratios(self):
        return (self.delay, self.energy, self.area)

    def measured_fs(self):
        return not ratioed(self.candidate.cell) or self.switching is not None


def rank_key(outcome):
    """Fewest ratios at 1 or more, then the least of the largest of those, then the least product."""
    ratios = outcome.ratios()
    if not all(math.isfinite(value) and value > 0 for value in ratios):
        raise SizingError(f"{outcome.candidate.label} has ratios {ratios}, not positive numbers")
    missed = [value for value in ratios if value >= 1]
    return (len(missed), max(missed, default=0.0), math.prod(ratios))


def kept(outcome):
    """A candidate of a ratioed cell is kept only if it switches at fs and its ratio margin is at least 1.5."""
    if not ratioed(outcome.candidate.cell):
        return True
    if outcome.switching is None or math.isnan(outcome.margin):
        raise SizingError(f"{outcome.candidate.label} was not measured at fs")
    return outcome.switching and outcome.margin >= MARGIN


def ranked(outcomes):
    """The kept candidates, best first; of two that rank alike, the one met first."""
    return sorted((outcome for outcome in outcomes if kept(outcome)), key=rank_key)


def choose(outcomes):
    outcomes = list(outcomes)
    if not outcomes:
        raise SizingError("no candidate to choose from")
    cells = {outcome.candidate.cell for outcome in outcomes}
    if len(cells) != 1:
        raise SizingError(f"candidates of {len(cells)} cells in one choice")
    order = ranked(outcomes)
    if not order:
        cell = cells.pop()
        best = max(outcomes, key=lambda outcome: outcome.margin if not math.isnan(outcome.margin) else -math.inf)
        switching_ok = sum(1 for outcome in outcomes if outcome.switching)
        raise SizingError(f"no candidate of {cell} is kept: the best ratio margin found is {best.margin:.4f} "
                          f"({best.candidate.words()}), and {switching_ok} of {len(outcomes)} switch at fs")
    return order[0]


# one candidate in a project root of its own

@dataclass
class Prepared:
    candidate: Candidate
    netlist: str
    area_um2: float
    contacts: dict


def device_lines(text, cell):
    try:
        found = ratio.subcircuits(text)
    except ratio.BenchError as error:
        raise SizingError(f"the extracted netlist of {cell}: {error}") from None
    if cell not in found:
        raise SizingError(f"the extracted netlist has no .subckt {cell}")
    return [words for words in found[cell].elements if words[0][0].lower() == "x"]


def parameter(words, name):
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key.lower() == name:
            try:
                return float(value)
            except ValueError:
                break
    raise SizingError(f"device {words[0]} has no number for {name}")


def own_sizes(candidate, text):
    """Mismatches between the extracted devices and the candidate's own sizes; finding 4 of the design review."""
    module = cell_modules()[candidate.cell]
    sizes = candidate.sizes()
    devices = device_lines(text, candidate.cell)
    problems = []
    free = list(devices)
    for device in module.topology(candidate.cell):
        ends = {device.drain, device.source}
        matches = [words for words in free if words[5] == MODELS[device.kind] and words[2] == device.gate and {words[1], words[3]} == ends]
        if len(matches) != 1:
            problems.append(f"{device.name}: {len(matches)} extracted devices with its gate and ends")
            continue
        words = matches[0]
        free.remove(words)
        wanted = sizes[device.size]
        width, length = parameter(words, "w"), parameter(words, "l")
        if abs(width - wanted["w"]) > 1e-3 or abs(length - wanted["l"]) > 1e-3:
            problems.append(f"{device.name}: W {width:g} L {length:g} against {device.size} W {wanted['w']:g} L {wanted['l']:g}")
    problems += [f"{words[0]}: extracted, but in no device of the topology" for words in free]
    return problems


def prepare(root, folder, candidate):
    """Draw and extract one candidate in `folder`, laid out as a project root."""
    root, folder = Path(root), Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "build").mkdir(parents=True)
    (folder / "signoff").mkdir()
    for path in (root / "signoff").glob("*.toml"):
        shutil.copy(path, folder / "signoff" / path.name)
    shutil.copytree(root / "cells", folder / "cells")
    table = tomllib.loads((root / SIZES).read_text())
    (folder / SIZES).write_text(sizes_text(table, [candidate]))
    cell = candidate.cell
    with contextlib.redirect_stdout(io.StringIO()):
        build.build(folder, [cell])
    shutil.copy(folder / "build" / "views" / f"{cell}.spice", folder / "cells" / f"{cell}.spice")
    done = subprocess.run(["signoff", "extract", CONFIGURATION, cell], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise SizingError(f"signoff extract failed on {candidate.label} in {folder}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    problems = own_sizes(candidate, netlist.read_text())
    if problems:
        raise SizingError(f"{netlist} is not the netlist of {candidate.label}: " + "; ".join(problems))
    area = compare.lef_area(folder / "build" / "views" / f"{cell}.lef", cell)
    try:
        count = contacts.count(folder / "build" / "gds" / f"{cell}.gds", cell, len(cell_modules()[cell].topology(cell)))
    except contacts.CheckError as error:
        raise SizingError(f"{candidate.label}: {error}") from None
    found = {"nodes": len(count.nodes), "two": len(count.two), "narrow": len(count.narrow), "failing": len(count.failing)}
    return Prepared(candidate, str(netlist), area, found)


# simulations, one ngspice process a batch and corner

def renamed(prepared):
    """Each candidate's subcircuit under its label."""
    found = {}
    for item in prepared:
        cell = item.candidate.cell
        subcircuit = ratio.subcircuits(Path(item.netlist).read_text())[cell]
        found[item.candidate.label] = ratio.Subcircuit(item.candidate.label, subcircuit.ports, subcircuit.elements)
    return found


def same_bench(root, folder, cell, prepared, corner):
    """Figures at tt or ss on the comparison's bench: of one candidate, or of the kit cells of `cell` when `prepared` is None."""
    (known,) = compare.corners_of(root, [corner])
    if prepared is None:
        parts = compare.kit_parts([cell], root)
    else:
        parts = [compare.etchloop_part(cell, Path(prepared.netlist), label=prepared.candidate.label)]
    try:
        return compare.simulate(parts, known, Path(folder))
    except compare.CompareError as error:
        raise SizingError(f"{cell} at {corner}: {error}") from None


def fs_point(folder, cell, prepared, temp, vdd):
    """Ratio margin and switching of each candidate at fs at one temperature and supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(characterise.header(characterise.Corner("fs", "fs", vdd, temp)) + "\n")
    cells = renamed(prepared)
    names = list(cells)
    modules = {name: ratio.CELLS[cell] for name in names}
    try:
        margins = ratio.least_margins(names, cells, header.resolve(), folder / "ratio", vdd, modules)
        switched = switching.check(names, cells, header.resolve(), folder / "switching", vdd, modules)
    except (ratio.BenchError, spice.SpiceError) as error:
        raise SizingError(f"{cell} at fs {temp:g} C {vdd:g} V: {error}") from None
    point = f"{temp:g} C {vdd:g} V"
    found = {}
    for name in names:
        if name not in margins or name not in switched:
            raise SizingError(f"{name} has no figure at fs {point}")
        case, value = margins[name]
        found[name] = {"margin": value, "margin_case": f"{case.node}, {case.words()}, {point}",
                       "switching": switched[name].ok, "switch_margin_v": switched[name].margin_v,
                       "switch_worst": f"{switched[name].output}, {switched[name].worst.words()}, {point}"}
    return found


def fs_points():
    return list(product(FS_TEMPERATURES, FS_SUPPLIES))


def least_fs(per_point, label):
    """One candidate's least ratio margin and switching over the four fs points."""
    figures = [found[label] for found in per_point]
    if not figures:
        raise SizingError(f"{label} was measured at no fs point")
    worst_margin = min(figures, key=lambda item: item["margin"])
    worst_switch = min(figures, key=lambda item: item["switch_margin_v"])
    return {"margin": worst_margin["margin"], "margin_case": worst_margin["margin_case"],
            "switching": all(item["switching"] for item in figures),
            "switch_margin_v": worst_switch["switch_margin_v"], "switch_worst": worst_switch["switch_worst"]}


def outcome(prepared, by_corner, kit_area):
    """A candidate's ratios in the loop's form from its and its kit cells' figures at tt and ss."""
    candidate = prepared.candidate
    label = candidate.label
    try:
        corner_ratios = {corner: compare.corner_ratios(candidate.cell, figures, label) for corner, figures in by_corner.items()}
        score = compare.loop_ratios(corner_ratios)[compare.SCORED]
    except (KeyError, compare.CompareError) as error:
        raise SizingError(f"{label}: no figures for {error}") from None
    details = {"area_um2": prepared.area_um2, "worst_rail": score["worst_rail"]}
    for corner, figures in by_corner.items():
        for bench in compare.BENCHES:
            own = figures[label][bench]
            for output, delay in own["delay_ps"].items():
                details[f"{bench}_{corner}_{output}_ps"] = delay
            details[f"{bench}_{corner}_energy_fj"] = own["energy_fj"]
    details.update({f"contacts_{key}": value for key, value in prepared.contacts.items()})
    return Outcome(candidate, score["delay"], score["energy"], prepared.area_um2 / kit_area, details=details)


def kit_area(cell, root):
    kits = [rail.kit for rail in compare.RAILS[cell]]
    return sum(compare.lef_area(compare.kit_paths(kit, root)[1], compare.kit_name(kit)) for kit in kits)


def batches(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


class Loop:
    """The evaluation of candidates through a concurrent.futures executor, each job in a folder of its own."""

    def __init__(self, root, work, executor, batch=BATCH):
        self.root = Path(root).resolve()
        self.work = Path(work).resolve()
        self.executor = executor
        self.batch = batch

    def prepare(self, candidates):
        jobs = [self.executor.submit(prepare, self.root, self.work / candidate.cell / candidate.label, candidate) for candidate in candidates]
        return [job.result() for job in jobs]

    def score(self, prepared):
        """Every candidate's ratios against the kit, each candidate and the kit cells in processes of their own."""
        cells = list(dict.fromkeys(item.candidate.cell for item in prepared))
        kit = {(cell, corner): self.executor.submit(same_bench, self.root, self.work / "sims" / cell / f"kit_{corner}", cell, None, corner)
               for cell in cells for corner in CORNERS}
        own = {(item.candidate.label, corner): self.executor.submit(same_bench, self.root, self.work / "sims" / item.candidate.cell / f"{item.candidate.label}_{corner}",
                                                                    item.candidate.cell, item, corner)
               for item in prepared for corner in CORNERS}
        found = []
        areas = {cell: kit_area(cell, self.root) for cell in cells}
        for item in prepared:
            cell, label = item.candidate.cell, item.candidate.label
            by_corner = {}
            for corner in CORNERS:
                merged = dict(kit[cell, corner].result())
                merged.update(own[label, corner].result())
                by_corner[corner] = merged
            found.append(outcome(item, by_corner, areas[cell]))
        return found

    def sweep_fs(self, prepared, outcomes):
        """The fs figures of the ratioed candidates among `prepared`, written into their outcomes."""
        by_label = {result.candidate.label: result for result in outcomes}
        by_cell = {}
        for item in prepared:
            if ratioed(item.candidate.cell):
                by_cell.setdefault(item.candidate.cell, []).append(item)
        jobs = {}
        for cell, items in by_cell.items():
            for index, group in enumerate(batches(items, self.batch)):
                for temp, vdd in fs_points():
                    folder = self.work / "sims" / cell / f"fs_{temp:g}C_{vdd:g}V_{index}"
                    jobs[cell, index, temp, vdd] = self.executor.submit(fs_point, folder, cell, group, temp, vdd)
        results = {key: job.result() for key, job in jobs.items()}
        for cell, items in by_cell.items():
            for index, group in enumerate(batches(items, self.batch)):
                per_point = [results[cell, index, temp, vdd] for temp, vdd in fs_points()]
                for item in group:
                    label = item.candidate.label
                    figures = least_fs(per_point, label)
                    target = by_label[label]
                    target.margin, target.margin_case = figures["margin"], figures["margin_case"]
                    target.switching, target.switch_margin_v = figures["switching"], figures["switch_margin_v"]
                    target.switch_worst = figures["switch_worst"]

    def evaluate(self, candidates, fs=True):
        prepared = self.prepare(candidates)
        outcomes = self.score(prepared)
        if fs:
            self.sweep_fs(prepared, outcomes)
        return prepared, outcomes


# the committed tables

COLUMNS = ("cell", "axes", "widths", "delay_ratio", "energy_ratio", "area_ratio", "margin", "margin_case",
           "switching", "switch_margin_v", "switch_worst", "kept", "rank")
NOT_RATIOED = "n/a"


def number(text, what, row):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizingError(f"row {row}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"row {row}: {what} {text!r} is not a finite number")
    return value


def table_rows(outcomes):
    order = {id(result): position for position, result in enumerate(ranked(outcomes), 1)}
    detail_keys = sorted({key for result in outcomes for key in result.details})
    rows = []
    for result in outcomes:
        measured = ratioed(result.candidate.cell)
        row = {
            "cell": result.candidate.cell,
            "axes": " ".join(axis for axis, _ in result.candidate.widths),
            "widths": " ".join(f"{width:g}" for _, width in result.candidate.widths),
            "delay_ratio": f"{result.delay:.5f}",
            "energy_ratio": f"{result.energy:.5f}",
            "area_ratio": f"{result.area:.5f}",
            "margin": f"{result.margin:.5f}" if measured else NOT_RATIOED,
            "margin_case": result.margin_case if measured else NOT_RATIOED,
            "switching": ("1" if result.switching else "0") if measured else NOT_RATIOED,
            "switch_margin_v": f"{result.switch_margin_v:.5f}" if measured else NOT_RATIOED,
            "switch_worst": result.switch_worst if measured else NOT_RATIOED,
            "kept": "1" if kept(result) else "0",
            "rank": str(order.get(id(result), "")),
        }
        for key in detail_keys:
            value = result.details.get(key, "")
            row[key] = f"{value:.5g}" if isinstance(value, float) else str(value)
        rows.append(row)
    return [*COLUMNS, *detail_keys], rows


def write_table(path, outcomes):
    columns, rows = table_rows(outcomes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """The candidates of a committed table as outcomes; a missing or garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"the candidate table {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise SizingError(f"{path} lacks the columns {', '.join(missing)}")
        found = []
        for row_number, row in enumerate(reader, 2):
            if None in row or any(value is None for value in row.values()):
                raise SizingError(f"{path} row {row_number} has {'more' if None in row else 'fewer'} fields than the header")
            axes, widths = row["axes"].split(), row["widths"].split()
            if not axes or len(axes) != len(widths):
                raise SizingError(f"{path} row {row_number}: axes {row['axes']!r} and widths {row['widths']!r} do not pair")
            candidate = Candidate(row["cell"], tuple((axis, number(width, axis, row_number)) for axis, width in zip(axes, widths)))
            result = Outcome(candidate, *(number(row[f"{name}_ratio"], f"{name}_ratio", row_number) for name in FIGURES))
            if ratioed(candidate.cell):
                result.margin = number(row["margin"], "margin", row_number)
                result.margin_case = row["margin_case"]
                if row["switching"] not in ("0", "1"):
                    raise SizingError(f"{path} row {row_number}: switching {row['switching']!r} is neither 0 nor 1")
                result.switching = row["switching"] == "1"
                result.switch_margin_v = number(row["switch_margin_v"], "switch_margin_v", row_number)
                result.switch_worst = row["switch_worst"]
            found.append(result)
    if not found:
        raise SizingError(f"{path} holds no candidate")
    return found


# the full grid and the re-check

def commit(root):
    done = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise SizingError(f"git cannot name the commit of {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def size(root, cells, workers, executor_class=ProcessPoolExecutor):
    root = Path(root).resolve()
    started = time.monotonic()
    revision = commit(root)
    candidates = [candidate for cell in cells for candidate in grid(cell)]
    with executor_class(workers) as executor:
        _, outcomes = Loop(root, root / WORK / "grid", executor).evaluate(candidates)
    chosen = {}
    for cell in cells:
        own = [result for result in outcomes if result.candidate.cell == cell]
        chosen[cell] = choose(own)
        write_table(root / REPORTS / f"{cell}.csv", own)
    table = tomllib.loads((root / SIZES).read_text())
    (root / SIZES).write_text(f"# written by {PROGRAM} (make size) at {revision} from the loop's choice on its grid\n\n"
                              + sizes_text(table, [result.candidate for result in chosen.values()]))
    minutes = (time.monotonic() - started) / 60
    run = {"revision": revision, "workers": workers, "cores": os.cpu_count(), "minutes": round(minutes, 1), "cells": list(cells)}
    (root / RUN).write_text(f"# written by {PROGRAM} (make size), the run that the candidate tables come from\n"
                            + "".join(f"{key} = {toml_value(value)}\n" for key, value in run.items()))
    document(root)
    return chosen, minutes


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value)


def document(root):
    """doc/sizing.rst from the committed candidate tables and the record of their run."""
    root = Path(root)
    path = root / RUN
    if not path.is_file():
        raise SizingError(f"the record of the sizing run {path} is missing; make size writes it")
    try:
        run = tomllib.loads(path.read_text())
        revision, workers, cores, minutes, cells = (run[key] for key in ("revision", "workers", "cores", "minutes", "cells"))
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    outcomes = [result for cell in cells for result in read_table(root / REPORTS / f"{cell}.csv")]
    chosen = {cell: choose([result for result in outcomes if result.candidate.cell == cell]) for cell in cells}
    (root / DOCUMENT).write_text(sizingdoc.document(outcomes, chosen, revision, workers, cores, minutes))


def recheck(root, cells, workers, executor_class=ProcessPoolExecutor):
    """The committed choice of each cell and its grid neighbours, as CI runs them; a list of failures."""
    root = Path(root).resolve()
    table = tomllib.loads((root / SIZES).read_text())
    failures, lines = [], []
    committed = {cell: locate(cell, table) for cell in cells}
    candidates = {cell: [committed[cell], *neighbours(committed[cell])] for cell in cells}
    flat = [candidate for items in candidates.values() for candidate in items]
    largest = max(len(items) for items in candidates.values())
    with executor_class(workers) as executor:
        loop = Loop(root, root / WORK / "check", executor, batch=largest)
        prepared = loop.prepare(flat)
        outcomes = loop.score(prepared)
        by_label = {result.candidate.label: result for result in outcomes}
        # fs for the committed choices first, then for any neighbour that would outrank one
        loop.sweep_fs([item for item in prepared if item.candidate in committed.values()], outcomes)
        rivals = []
        for cell in cells:
            own = by_label[committed[cell].label]
            rivals += [item for item in prepared if item.candidate.cell == cell and item.candidate != committed[cell]
                       and rank_key(by_label[item.candidate.label]) < rank_key(own)]
        if rivals:
            loop.sweep_fs(rivals, outcomes)
    for cell in cells:
        choice = by_label[committed[cell].label]
        own = [by_label[candidate.label] for candidate in candidates[cell]]
        measured = [result for result in own if result.measured_fs()]
        lines.append(f"{cell}: committed {choice.candidate.words()}")
        for result in own:
            fs = ""
            if ratioed(cell) and result.measured_fs():
                fs = f", margin {result.margin:.4f}, switching {'yes' if result.switching else 'no'}"
            lines.append(f"  {result.candidate.label}: delay {result.delay:.4f} energy {result.energy:.4f} area {result.area:.4f}{fs}")
        if not kept(choice):
            failures.append(f"{cell}: the committed choice is not kept (margin {choice.margin:.4f}, switching {choice.switching})")
            continue
        winner = choose(measured)
        if winner is not choice:
            failures.append(f"{cell}: {winner.candidate.words()} outranks the committed {choice.candidate.words()}")
        failures += agreement(root, choice)
    return failures, lines


def agreement(root, choice):
    """The committed report's row of the choice against its figures now."""
    path = Path(root) / REPORTS / f"{choice.candidate.cell}.csv"
    rows = [result for result in read_table(path) if result.candidate == choice.candidate]
    if len(rows) != 1:
        return [f"{path} holds {len(rows)} rows of the committed choice {choice.candidate.label}"]
    row = rows[0]
    found = []
    for name in FIGURES:
        then, now = getattr(row, name), getattr(choice, name)
        if abs(now - then) > AGREEMENT * then:
            found.append(f"{choice.candidate.label} {name} ratio is {now:.4f} now against {then:.4f} in {path}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--check", action="store_true", help="re-simulate the committed choices and their neighbours, as CI does")
    parser.add_argument("--choose", metavar="TABLE", help="print the choice among the candidates of a committed table")
    parser.add_argument("--document", action="store_true", help="write doc/sizing.rst from the committed candidate tables")
    parser.add_argument("--cells", nargs="+", default=list(GRID))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        unknown = [cell for cell in args.cells if cell not in GRID]
        if unknown:
            raise SizingError(f"{', '.join(unknown)} has no sizing grid")
        if args.choose:
            result = choose(read_table(args.choose))
            print(f"chosen {result.candidate.words()}: delay {result.delay:.4f} energy {result.energy:.4f} "
                  f"area {result.area:.4f} margin {result.margin:.4f}")
            return 0
        if args.document:
            document(args.root)
            return 0
        if args.check:
            failures, lines = recheck(args.root, args.cells, args.workers)
            print("\n".join(lines))
            for failure in failures:
                print(f"sizing re-check failed: {failure}", file=sys.stderr)
            print(f"sizing re-check took {(time.monotonic() - started) / 60:.1f} min with {args.workers} workers")
            return 1 if failures else 0
        chosen, minutes = size(args.root, args.cells, args.workers)
        for cell, result in chosen.items():
            print(f"{cell}: chosen {result.candidate.words()}, delay {result.delay:.4f} energy {result.energy:.4f} area {result.area:.4f}")
        print(f"sizing loop took {minutes:.1f} min with {args.workers} workers")
    except (SizingError, compare.CompareError, characterise.CharacteriseError) as error:
        print(f"sizing loop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
