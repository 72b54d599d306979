import argparse
import heapq
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from etchloop.checks import GRID, read_layout, read_text, shapes, um
from etchloop.layers import DBU, nm

PROGRAM = "python -m etchloop.checks.taps"

LIMIT = 12.0
# no diffusion of the placed release 1 block needs more than 88 boxes, and a
# search that reaches this count fails as undecided
BOXES = 20000

# DEF orientations as KLayout rotations (in quarter turns) and mirrors about
# the x axis, mirrored first
ORIENTATIONS = {
    "N": db.Trans(0, False, 0, 0),
    "S": db.Trans(2, False, 0, 0),
    "FN": db.Trans(2, True, 0, 0),
    "FS": db.Trans(0, True, 0, 0),
}
UNSUPPORTED = {"E", "W", "FE", "FW"}

# component keywords that carry no geometry, skipped with their arguments
IGNORED = {"SOURCE", "WEIGHT", "REGION", "EEQMASTER", "HALO", "ROUTEHALO", "PROPERTY", "MASKSHIFT"}

WELLS = ("P well", "N well")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    x: int
    y: int
    orientation: str


@dataclass(frozen=True)
class Cell:
    outline: db.Box
    diffusion: db.Region
    taps: db.Region
    nwell: db.Region


@dataclass(frozen=True)
class Tap:
    box: tuple
    owner: str


@dataclass
class Figure:
    owner: str
    cell: str
    well: str
    box: db.Box
    squared: int = None
    point: tuple = None
    tap: str = ""
    bound: int = 0
    boxes: int = 0
    problem: str = ""

    @property
    def distance(self):
        return math.sqrt(self.squared) * DBU

    def place(self):
        box = self.box
        return f"{self.well} diffusion x {um(box.left)} to {um(box.right)}, y {um(box.bottom)} to {um(box.top)} um"

    def describe(self):
        if self.squared is None:
            return self.place()
        x, y = self.point
        return f"{self.place()}, farthest point x {um(x)}, y {um(y)} um, {self.distance:.3f} um from a tap of {self.tap}"


@dataclass
class Result:
    placements: list
    figures: list
    taps: dict
    regions: int
    limit: int

    def worst(self, well=None):
        worst = None
        for figure in self.figures:
            if figure.squared is None or well and figure.well != well:
                continue
            if worst is None or figure.squared > worst.squared:
                worst = figure
        return worst

    @property
    def failing(self):
        return [figure for figure in self.figures if figure.problem]

    def summary(self):
        counts = {well: sum(figure.well == well for figure in self.figures) for well in WELLS}
        cells = len({figure.owner for figure in self.figures})
        text = (f"{len(self.placements)} components, {len(self.figures)} diffusions in {cells} {plural(cells, 'cell')} "
                f"({counts['P well']} P well, {counts['N well']} N well), "
                f"{self.taps['P well']} P {plural(self.taps['P well'], 'tap')}, "
                f"{self.taps['N well']} N {plural(self.taps['N well'], 'tap')}, "
                f"{self.regions} nwell {plural(self.regions, 'region')}")
        worst = self.worst()
        if worst:
            text += f", worst {worst.distance:.3f} um in the {worst.well} ({worst.owner})"
        return text + f", limit {um(self.limit)} um, {len(self.failing)} failing"


def plural(count, word):
    return word if count == 1 else word + "s"


# the DEF

def tokens(text):
    for number, line in enumerate(text.splitlines(), 1):
        for word in line.split():
            if word.startswith("#"):
                break
            yield word, number


def integer(word, line, shown):
    try:
        return int(word)
    except ValueError:
        raise CheckError(f"DEF {shown} line {line}: {word!r} is not an integer") from None


def statements(words, shown):
    """The COMPONENTS statements, each a list of (word, line), and the declared count."""
    section = None
    declared = None
    found = []
    current = []
    for index, (word, line) in enumerate(words):
        if section is None:
            if word == "COMPONENTS" and (index == 0 or words[index - 1][0] != "END"):
                section = line
                current = []
            continue
        if word == ";":
            if declared is None:
                if len(current) != 1:
                    raise CheckError(f"DEF {shown} line {line}: COMPONENTS takes one count")
                declared = integer(current[0][0], line, shown)
            elif current:
                found.append(current)
            current = []
            continue
        if word == "END":
            if index + 1 == len(words) or words[index + 1][0] != "COMPONENTS":
                raise CheckError(f"DEF {shown} line {line}: END in COMPONENTS is not END COMPONENTS")
            if current:
                raise CheckError(f"DEF {shown} line {current[0][1]}: statement ends without ;")
            return found, declared
        current.append((word, line))
    if section is None:
        raise CheckError(f"DEF {shown} has no COMPONENTS section")
    raise CheckError(f"DEF {shown} has no END COMPONENTS after line {section}")


def units(words, shown):
    for index, (word, line) in enumerate(words):
        if word == "UNITS":
            rest = [word for word, _ in words[index + 1:index + 5]]
            if len(rest) < 4 or rest[:2] != ["DISTANCE", "MICRONS"] or rest[3] != ";":
                raise CheckError(f"DEF {shown} line {line}: UNITS is not UNITS DISTANCE MICRONS n ;")
            value = integer(rest[2], line, shown)
            if value <= 0:
                raise CheckError(f"DEF {shown} line {line}: {value} units a micron")
            return value
    raise CheckError(f"DEF {shown} has no UNITS DISTANCE MICRONS")


def coordinate(word, line, per_micron, shown):
    value = integer(word, line, shown) * 1000
    if value % per_micron:
        raise CheckError(f"DEF {shown} line {line}: {word} is not a whole nanometre")
    value //= per_micron
    if value % GRID:
        raise CheckError(f"DEF {shown} line {line}: {um(value)} um is off the 5 nm grid")
    return value


def placement(statement, per_micron, shown):
    words = [word for word, _ in statement]
    line = statement[0][1]
    if words[0] != "-" or len(words) < 3 or words[1] == "+" or words[2] == "+":
        raise CheckError(f"DEF {shown} line {line}: a component is - name cell, not {' '.join(words[:3])}")
    name, cell = words[1], words[2]
    found = None
    index = 3
    while index < len(words):
        if words[index] != "+" or index + 1 == len(words):
            raise CheckError(f"DEF {shown} line {statement[index][1]}: {words[index]!r} where + was expected in component {name}")
        keyword = words[index + 1]
        line = statement[index + 1][1]
        index += 2
        if keyword in ("PLACED", "FIXED"):
            given = words[index:index + 5]
            if len(given) < 5 or given[0] != "(" or given[3] != ")":
                raise CheckError(f"DEF {shown} line {line}: {keyword} of {name} is not ( x y ) orientation")
            if found:
                raise CheckError(f"DEF {shown} line {line}: component {name} is placed twice")
            x = coordinate(given[1], line, per_micron, shown)
            y = coordinate(given[2], line, per_micron, shown)
            orientation = given[4]
            if orientation in UNSUPPORTED:
                raise CheckError(f"DEF {shown} line {line}: orientation {orientation} of {name} is not supported")
            if orientation not in ORIENTATIONS:
                raise CheckError(f"DEF {shown} line {line}: {orientation!r} of {name} is not an orientation")
            found = Placement(name, cell, x, y, orientation)
            index += 5
        elif keyword in IGNORED:
            while index < len(words) and words[index] != "+":
                index += 1
        elif keyword in ("UNPLACED", "COVER"):
            raise CheckError(f"DEF {shown} line {line}: component {name} is {keyword}, not PLACED or FIXED")
        else:
            raise CheckError(f"DEF {shown} line {line}: unknown keyword {keyword!r} in component {name}")
    if not found:
        raise CheckError(f"DEF {shown} line {statement[0][1]}: component {name} is neither PLACED nor FIXED")
    return found


def read_def(path, shown=None):
    """The placed components of a DEF, with locations in nanometres."""
    shown = shown or path
    words = list(tokens(read_text(path, "DEF", CheckError, shown)))
    per_micron = units(words, shown)
    found, declared = statements(words, shown)
    if declared is None:
        raise CheckError(f"DEF {shown} has COMPONENTS without a count")
    if len(found) != declared:
        raise CheckError(f"DEF {shown} declares {declared} components and lists {len(found)}")
    if not found:
        raise CheckError(f"DEF {shown} places no components")
    placements = [placement(statement, per_micron, shown) for statement in found]
    names = [item.name for item in placements]
    if len(set(names)) < len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise CheckError(f"DEF {shown} lists component {twice[0]} more than once")
    return placements


# the cells

def read_cell(folder, name):
    shown = Path(folder) / f"{name}.gds"
    if not shown.is_file():
        raise CheckError(f"placed cell {name} has no GDS {shown}")
    layout = read_layout(shown, CheckError)
    if abs(layout.dbu - DBU) > 1e-12:
        raise CheckError(f"layout {shown} has a database unit of {layout.dbu} um, not {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"layout {shown} has no cell {name}")
    found = {layer: shapes(layout, cell, layer, CheckError, shown) for layer in ("prboundary", "diff", "tap", "nwell")}
    outline = found["prboundary"]
    if outline.is_empty():
        held = [layer for layer in ("diff", "tap", "nwell") if not found[layer].is_empty()]
        if held:
            raise CheckError(f"layout {shown} has {' and '.join(held)} but no outline (prBoundary 235/4)")
    elif outline.count() != 1 or not next(iter(outline.each())).is_box():
        raise CheckError(f"layout {shown} has an outline (prBoundary 235/4) that is not one box")
    return Cell(outline.bbox(), found["diff"], found["tap"], found["nwell"])


def transform(cell, item):
    """The DEF location is the lower left corner of the outline after the orientation."""
    turned = cell.outline.transformed(ORIENTATIONS[item.orientation])
    return db.Trans(item.x - turned.left, item.y - turned.bottom) * ORIENTATIONS[item.orientation]


def boxes(polygon, what, owner):
    found = []
    for piece in polygon.decompose_trapezoids():
        if not piece.is_box():
            raise CheckError(f"{owner} has a {what} edge that is not horizontal or vertical")
        found.append(piece.bbox())
    return found


# distances, in squared database units

def squared(x, y, tap):
    left, bottom, right, top = tap
    dx = max(left - x, 0, x - right)
    dy = max(bottom - y, 0, y - top)
    return dx * dx + dy * dy


def nearest(x, y, taps):
    return min(squared(x, y, tap.box) for tap in taps)


def farthest_corner(box, tap):
    """The greatest distance from a point of `box` to `tap`, which a convex tap reaches at a corner."""
    left, bottom, right, top = box
    dx = max(tap[0] - left, 0, right - tap[2])
    dy = max(tap[1] - bottom, 0, top - tap[3])
    return dx * dx + dy * dy


def nearest_corner(box, tap):
    left, bottom, right, top = box
    dx = max(tap[0] - right, 0, left - tap[2])
    dy = max(tap[1] - top, 0, bottom - tap[3])
    return dx * dx + dy * dy


def upper(box, taps):
    return min(farthest_corner(box, tap.box) for tap in taps)


def corners(box):
    left, bottom, right, top = box
    return ((left, bottom), (right, bottom), (left, top), (right, top))


def halves(box):
    left, bottom, right, top = box
    across, up = (right - left) // GRID, (top - bottom) // GRID
    if across >= up:
        middle = left + across // 2 * GRID
        return (left, bottom, middle, top), (middle, bottom, right, top)
    middle = bottom + up // 2 * GRID
    return (left, bottom, right, middle), (left, middle, right, top)


def search(pieces, taps, budget):
    """Branch and bound for the point of `pieces` farthest from its nearest tap.

    Returns the greatest squared distance over the 5 nm grid points, the point,
    the greatest upper bound left on a box one grid step across that exceeds
    it, and the number of boxes, or None for the distance when the budget ran out.
    """
    best, point = -1, None
    heap = []
    made = 0
    for box in pieces:
        made += 1
        for x, y in corners(box):
            value = nearest(x, y, taps)
            if value > best:
                best, point = value, (x, y)
        heap.append((-upper(box, taps), made, box))
    heapq.heapify(heap)
    unresolved = []
    while heap:
        bound, _, box = heapq.heappop(heap)
        bound = -bound
        if bound <= best:
            break
        if box[2] - box[0] <= GRID and box[3] - box[1] <= GRID:
            unresolved.append(bound)
            continue
        for half in halves(box):
            made += 1
            if made > budget:
                return None, point, 0, made
            for x, y in corners(half):
                value = nearest(x, y, taps)
                if value > best:
                    best, point = value, (x, y)
            value = upper(half, taps)
            if value > best:
                heapq.heappush(heap, (-value, made, half))
    left = max((bound for bound in unresolved if bound > best), default=0)
    return best, point, left, made


def candidates(pieces, taps):
    """The taps that can be nearest to some point of `pieces`."""
    outline = (min(box[0] for box in pieces), min(box[1] for box in pieces),
               max(box[2] for box in pieces), max(box[3] for box in pieces))
    reach = min(farthest_corner(outline, tap.box) for tap in taps)
    return [tap for tap in taps if nearest_corner(outline, tap.box) <= reach]


def judge(figure, pieces, taps, limit, budget):
    chosen = candidates(pieces, taps)
    best, point, left, made = search(pieces, chosen, budget)
    figure.boxes = made
    figure.point = point
    if best is None:
        figure.problem = f"undecided after {budget} boxes"
        return
    figure.squared = best
    figure.tap = min(chosen, key=lambda tap: squared(*point, tap.box)).owner
    figure.bound = left
    if best > limit * limit:
        figure.problem = f"over {um(limit)} um"
    elif left > limit * limit:
        figure.problem = (f"undecided, every 5 nm grid point lies within {um(limit)} um "
                          f"but a point between them may lie up to {math.sqrt(left) * DBU:.3f} um away")


# the block

def well_of(region, nwell, what, owner):
    inside = region & nwell
    if inside.is_empty():
        return "P well"
    if (region - nwell).is_empty():
        return "N well"
    raise CheckError(f"{owner} has a {what} that straddles the nwell edge")


def region_of(region, parts, what, owner):
    found = [index for index, part in enumerate(parts) if not part.overlapping(region).is_empty()]
    if len(found) != 1:
        raise CheckError(f"{owner} has a {what} in {len(found)} nwell regions")
    return found[0]


def check(path, folder, limit=nm(LIMIT), budget=BOXES):
    placements = read_def(path)
    cells = {}
    problems = []
    for name in sorted({item.cell for item in placements}):
        try:
            cells[name] = read_cell(folder, name)
        except CheckError as error:
            problems.append(str(error))
    if problems:
        raise CheckError("; ".join(problems))
    nwell = db.Region()
    placed = []
    for item in placements:
        cell = cells[item.cell]
        if cell.outline.empty():
            continue
        trans = transform(cell, item)
        placed.append((item, cell.diffusion.transformed(trans), cell.taps.transformed(trans)))
        nwell.insert(cell.nwell.transformed(trans))
    # wells that meet only at a corner are kept apart
    parts = [db.Region(polygon) for polygon in nwell.merged(True, 0).each()]
    nwell = nwell.merged()
    taps = {"P well": [], "N well": {}}
    counted = {"P well": 0, "N well": 0}
    diffusions = []
    for item, diffusion, tapped in placed:
        owner = f"{item.name} ({item.cell})"
        for polygon in tapped.each():
            region = db.Region(polygon)
            well = well_of(region, nwell, "tap", owner)
            counted[well] += 1
            found = [Tap((box.left, box.bottom, box.right, box.top), item.name) for box in boxes(polygon, "tap", owner)]
            if well == "P well":
                taps[well] += found
            else:
                taps[well].setdefault(region_of(region, parts, "tap", owner), []).extend(found)
        for polygon in diffusion.each():
            region = db.Region(polygon)
            well = well_of(region, nwell, "diffusion", owner)
            part = region_of(region, parts, "diffusion", owner) if well == "N well" else None
            pieces = [(box.left, box.bottom, box.right, box.top) for box in boxes(polygon, "diffusion", owner)]
            diffusions.append((Figure(item.name, item.cell, well, polygon.bbox()), pieces, part))
    if not diffusions:
        raise CheckError(f"DEF {path} places no cell with diffusion")
    figures = []
    for figure, pieces, part in diffusions:
        serving = taps["P well"] if part is None else taps["N well"].get(part, [])
        if serving:
            judge(figure, pieces, serving, limit, budget)
        else:
            figure.problem = "no P tap in the block" if part is None else "no N tap in its nwell region"
        figures.append(figure)
    return Result(placements, figures, counted, len(parts), limit)


def limit_of(text):
    try:
        value = nm(float(text))
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"the limit must be above 0 um, not {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("def_file", metavar="DEF", help="placed DEF of the block")
    parser.add_argument("--cells", required=True, help="folder of the cells' GDS, one <cell>.gds a cell")
    parser.add_argument("--limit", type=limit_of, default=nm(LIMIT), help="distance limit in um, 12 unless given")
    parser.add_argument("--boxes", type=int, default=BOXES, help="largest number of boxes searched for one diffusion")
    args = parser.parse_args(argv)
    try:
        result = check(args.def_file, args.cells, args.limit, args.boxes)
    except CheckError as error:
        print(f"{args.def_file}: FAIL, {error}")
        return 1
    for well in WELLS:
        worst = result.worst(well)
        if worst:
            print(f"worst in the {well}: {worst.owner} ({worst.cell}), {worst.describe()}")
    for figure in result.failing:
        print(f"{figure.owner} ({figure.cell}): FAIL, {figure.describe()}, {figure.problem}")
    verdict = "FAIL" if result.failing else "ok"
    print(f"{args.def_file}: {verdict}, {result.summary()}")
    return 1 if result.failing else 0


if __name__ == "__main__":
    sys.exit(main())
