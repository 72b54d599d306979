import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from etchloop import rules
from etchloop.cells import cell_modules
from etchloop.checks import read_layout, shapes, um
from etchloop.layers import DBU

LAYOUT = "build/gds/{}.gds"
REPOSITORY = Path(__file__).resolve().parents[2]
PROGRAM = "python -m etchloop.checks.contacts"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    box: db.Box
    width: int
    gates: int
    licons: int
    room: int

    @property
    def series(self):
        return self.gates >= 2 and self.licons == 0

    @property
    def problem(self):
        if not self.gates:
            return "touches no gate"
        if self.licons < self.room and not self.series:
            return f"{self.licons} {plural(self.licons, 'licon')}, room for {self.room}"
        return None

    def place(self):
        box = self.box
        return f"x {um(box.left)} to {um(box.right)}, y {um(box.bottom)} to {um(box.top)} um, W {um(self.width)} um"


@dataclass(frozen=True)
class Count:
    nodes: list

    @property
    def licons(self):
        return sum(node.licons for node in self.nodes)

    @property
    def failing(self):
        return [node for node in self.nodes if node.problem]

    @property
    def two(self):
        return [node for node in self.nodes if node.licons >= 2 and not node.problem]

    @property
    def series(self):
        return [node for node in self.nodes if node.series and not node.problem]

    @property
    def narrow(self):
        return [node for node in self.nodes if node.licons < 2 and node.room < 2 and not node.series and not node.problem]

    def summary(self):
        return (f"{len(self.nodes)} nodes with {self.licons} licons, {len(self.two)} with two or more, "
                f"{len(self.narrow)} too narrow or short for two, {len(self.series)} uncontacted series, "
                f"{len(self.failing)} failing")


def plural(count, word):
    return word if count == 1 else word + "s"


def units(name):
    return round(rules.drawn(name) / DBU)


def read_cell(path, name, shown):
    layout = read_layout(path, CheckError, shown)
    if abs(layout.dbu - DBU) > 1e-12:
        raise CheckError(f"layout {shown} has a database unit of {layout.dbu} um, not {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"layout {shown} has no cell {name}")
    return layout, cell


def room(allowed, across):
    """How many licons, up to two, fit side by side in `allowed` along the axis `across`."""
    size, space = units("licon.1"), units("licon.2")
    # a shrink by one unit less than half a licon keeps an exact fit, which a
    # full half would shrink to nothing; every edge lies on the 5 nm grid, so
    # the spare unit never lets a licon fit that does not
    centres = allowed.sized(-(size // 2 - 1))
    if centres.is_empty():
        return 0
    box = centres.bbox()
    extent = box.height() if across == "y" else box.width()
    return 2 if extent - 2 >= size + space else 1


def node(polygon, diffusion, gates, licons, shown):
    piece = db.Region(polygon)
    edges = piece.edges() & gates.edges()
    axes = set()
    for edge in edges.each():
        if edge.dx() == 0:
            axes.add("y")
        elif edge.dy() == 0:
            axes.add("x")
        else:
            raise CheckError(f"layout {shown} has a slanted gate edge at {edge}")
    allowed = (piece & diffusion.sized(-units("licon.5a"))) - gates.sized(units("licon.11"))
    return Node(
        box=polygon.bbox(),
        width=max((edge.length() for edge in edges.each()), default=0),
        gates=gates.interacting(piece).count(),
        licons=licons.overlapping(piece).count(),
        room=max((room(allowed, axis) for axis in axes), default=0),
    )


def count(path, name, devices, shown=None):
    """The diffusion nodes of cell `name` in the GDS at `path`, whose topology has `devices` devices."""
    shown = shown or path
    layout, cell = read_cell(path, name, shown)
    diffusion = shapes(layout, cell, "diff", CheckError, shown)
    poly = shapes(layout, cell, "poly", CheckError, shown)
    licons = shapes(layout, cell, "licon1", CheckError, shown)
    if diffusion.is_empty() and devices:
        raise CheckError(f"layout {shown} has no diffusion, yet the topology of {name} has {devices} {plural(devices, 'device')}")
    gates = (diffusion & poly).merged()
    pieces = sorted((diffusion - poly).merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return Count([node(polygon, diffusion, gates, licons, shown) for polygon in pieces])


def check(root, name, modules):
    if name not in modules:
        raise CheckError("not a cell of etchloop.cells")
    shown = LAYOUT.format(name)
    return count(Path(root) / shown, name, len(modules[name].topology(name)), shown)


def commit():
    try:
        done = subprocess.run(["git", "-C", str(REPOSITORY), "describe", "--always", "--dirty"],
                              capture_output=True, text=True, check=False)
    except OSError as error:
        raise CheckError(f"git cannot name the commit: {error}") from None
    if done.returncode or not done.stdout.strip():
        raise CheckError(f"git cannot name the commit of {REPOSITORY}: {done.stderr.strip()}")
    return done.stdout.strip()


def report(results, command, revision):
    lines = [
        "# Contact count",
        "",
        f"Generated by `{command}` on commit {revision}. `make check-contacts` writes this file, and it is not edited by hand.",
        "",
        "| Cell | Nodes | Licons | Two or more | Too narrow or short for two | Uncontacted series | Failing |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    failures = []
    for name, result in results:
        if isinstance(result, Count):
            numbers = (len(result.nodes), result.licons, len(result.two), len(result.narrow), len(result.series), len(result.failing))
            lines.append(f"| {name} | " + " | ".join(str(number) for number in numbers) + " |")
            failures += [f"- {name}: node at {node.place()}, {node.problem}" for node in result.failing]
        else:
            lines.append(f"| {name} | not counted | | | | | |")
            failures.append(f"- {name}: {result}")
    if failures:
        lines += ["", "Failures:", "", *failures]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--root", default=".")
    parser.add_argument("--report", help="also write the counts as a Markdown table to this file")
    args = parser.parse_args(argv)
    modules = cell_modules()
    names = args.cells or sorted(modules)
    results = []
    failed = 0
    for name in names:
        try:
            result = check(args.root, name, modules)
        except CheckError as error:
            result = str(error)
        results.append((name, result))
        if isinstance(result, Count) and not result.failing:
            print(f"{name}: ok, {result.summary()}")
            continue
        failed += 1
        if isinstance(result, Count):
            nodes = "; ".join(f"node at {node.place()}: {node.problem}" for node in result.failing)
            print(f"{name}: FAIL, {result.summary()}; {nodes}")
        else:
            print(f"{name}: FAIL, {result}")
    if args.report:
        try:
            revision = commit()
        except CheckError as error:
            print(f"report {args.report} not written: {error}")
            return 1
        path = Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(results, " ".join([PROGRAM, *argv]), revision))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
