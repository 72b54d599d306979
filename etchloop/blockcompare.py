import argparse
import math
import random
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from etchloop.cells import SUPPLIES, fill, tap
from etchloop.checks import blocktiming, read_text
from etchloop.checks.verilog import NetlistError
from etchloop.checks.verilog import read as read_verilog
from etchloop.libcompare import (
    KIT, LINK_CHECK, MARKER, LibCompareError, Library, Power, Run, commit_of, heading, input_energy, list_table, listing,
    read_links, read_units, run_sta, section, sections, tcl_word,
)

PROGRAM = "python -m etchloop.blockcompare"
SYNTHESIS = "block/kit_synthesis.ys"
BENCH = "block/comparator_activity.v"
MODEL = "block/comparator_model.v"
FOLDER = Path("build/kitblock")
KIT_NETLIST = FOLDER / "comparator_kit.v"
KIT_MODELS = FOLDER / "kit_cells.v"
KIT_TOP = "comparator_kit"
OWN_NETLIST = Path("build/block/final.v")
OWN_TOP = "comparator"
OWN_CELLS = "cells"
KIT_LIBRARIES = {
    "tt": "tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__tt_025C_3v30.lib",
    "ss": "tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__ss_100C_3v00.lib",
}
OWN_LIBRARIES = {"tt": "lib/etchloop_hv__tt_025C_3v30.lib", "ss": "lib/etchloop_hv__ss_100C_3v00.lib"}
OWN_SPEF = {"tt": "build/block/final_tt.spef", "ss": "build/block/final_ss.spef"}

# inputs at the datasheet slew, outputs into 10 fF, in ns and pF
INPUT_SLEW = 0.2
OUTPUT_LOAD = 0.010
# the vector period of the bench, which the virtual clock of read_vcd repeats
PERIOD = 20.0
VECTORS = 1000
SEED = 1
SCOPE = "comparator_activity/netlist"

# Yosys, ABC, Icarus and OpenSTA each take under a second on the comparator
TIME_LIMIT = 300

SUMMARY = re.compile(r"^comparator_activity: vectors (\d+), mismatching (\d+), outputs at x (\d+), period ([0-9.]+) ns$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class BlockCompareError(Exception):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BlockCompareError(f"{name} is not on PATH")
    return found


def execute(command, folder, log, root, limit=TIME_LIMIT):
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, errors="replace", timeout=limit,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BlockCompareError(f"{Path(command[0]).name} did not finish within {limit} s") from None
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    return done


def first_line(text):
    lines = text.strip().splitlines()
    return lines[0] if lines else "no output"


# synthesis onto the kit's cells

def synthesise(root="."):
    """Runs the committed Yosys script and gives the kit block's cells and their counts."""
    root = Path(root)
    folder = root / FOLDER
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    done = execute([tool("yosys"), "-q", "-s", SYNTHESIS, "-l", str(FOLDER / "yosys.log")], folder, "yosys.out", root)
    warnings = [line for line in (folder / "yosys.log").read_text().splitlines() if line.startswith(("Warning:", "ERROR:"))] \
        if (folder / "yosys.log").is_file() else []
    if done.returncode or warnings:
        quoted = warnings[:3] or [first_line(done.stderr or done.stdout)]
        raise BlockCompareError(f"yosys failed on {SYNTHESIS} with exit code {done.returncode}: {'; '.join(quoted)} (log {FOLDER / 'yosys.log'})")
    for path in (KIT_NETLIST, KIT_MODELS):
        read_text(root / path, "Yosys output", BlockCompareError, path)
    return cells_of(root / KIT_NETLIST, KIT_TOP)


def cells_of(path, top):
    """Every instance's cell in a structural netlist, counted."""
    text = read_text(path, "netlist", BlockCompareError)
    try:
        netlist = read_verilog(text, top)
    except NetlistError as error:
        raise BlockCompareError(f"{path}: {error}") from None
    if not netlist.instances:
        raise BlockCompareError(f"{path} holds no instance")
    return Counter(instance.cell for instance in netlist.instances)


# logic simulation over the vectors

def vectors(count=VECTORS, seed=SEED):
    """The fixed list of (A, B) words, as 16-bit numbers with A in the upper byte."""
    generator = random.Random(seed)
    return [generator.getrandbits(16) for _ in range(count)]


@dataclass(frozen=True)
class Activity:
    vectors: int
    period: float
    dump: Path
    toggles: dict
    span: float

    def per_operation(self):
        """Net changes of one operation, over the vectors after the first."""
        return sum(self.toggles.values()) / (self.vectors - 1)


def read_bench(text):
    lines = [line for line in text.splitlines() if line.strip()]
    useful = [line for line in lines if not line.startswith("VCD info: dumpfile")]
    if len(useful) != 1:
        raise BlockCompareError(f"the bench printed {len(useful)} lines besides the dump's, not its one summary: {useful[:2]}")
    match = SUMMARY.match(useful[0])
    if match is None:
        raise BlockCompareError(f"the bench's summary is not understood: {useful[0]!r}")
    count, mismatching, unknown = (int(value) for value in match.groups()[:3])
    if mismatching or unknown:
        raise BlockCompareError(f"the netlist disagrees with comparator_model at {mismatching} of {count} vectors, with {unknown} at x")
    return count, float(match[4])


def simulate(netlist, top, models, folder, root=".", words=None):
    """Runs the bench over the vectors with Icarus, without cell delays, and gives the dump of the netlist's pins."""
    root = Path(root)
    words = vectors() if words is None else words
    folder = root / folder
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "vectors.hex"
    listing.write_text("".join(f"{word:04x}\n" for word in words))
    dump = folder / "activity.vcd"
    dump.unlink(missing_ok=True)
    binary = folder / "activity.vvp"
    sources = [root / BENCH, root / MODEL, root / netlist, *(root / model for model in models)]
    for path in sources:
        read_text(path, "source", BlockCompareError)
    compiled = execute([tool("iverilog"), f"-DTOP={top}", "-o", str(binary.resolve()), *(str(path.resolve()) for path in sources)],
                       folder, "iverilog.log", root)
    if compiled.returncode or not binary.is_file():
        raise BlockCompareError(f"iverilog failed with exit code {compiled.returncode}: {first_line(compiled.stderr or compiled.stdout)}")
    ran = execute([tool("vvp"), "-n", str(binary.resolve()), f"+vectors={listing.resolve()}", f"+count={len(words)}", f"+dump={dump.resolve()}"],
                  folder, "vvp.log", root)
    if ran.returncode or ran.stderr.strip():
        raise BlockCompareError(f"vvp failed with exit code {ran.returncode}: {first_line(ran.stderr or ran.stdout)}")
    count, period = read_bench(ran.stdout)
    if count != len(words) or not math.isclose(period, PERIOD):
        raise BlockCompareError(f"the bench ran {count} vectors at {period} ns, not {len(words)} at {PERIOD} ns")
    if not dump.is_file() or not dump.stat().st_size:
        raise BlockCompareError(f"the bench wrote no dump {dump}")
    counts, span, floating = toggles(dump.read_text())
    # the routed netlist's supply ports are left open by the bench
    signals = [name for name in floating if name not in SUPPLIES]
    if signals:
        raise BlockCompareError(f"{len(signals)} nets float through the simulation, among them {', '.join(signals[:5])}")
    if not math.isclose(span, (count - 1) * PERIOD):
        raise BlockCompareError(f"the dump spans {span:g} ns, not the {count - 1} periods of the vectors after the first")
    return Activity(count, period, dump, counts, span)


def bus_bits(name, width, index):
    """The bit names of a VCD variable, most significant first as the dump gives its values."""
    if not index.startswith("["):
        return [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]
    high, colon, low = index.strip("[]").partition(":")
    if not colon:
        return [f"{name}[{high}]"]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    bits = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
    if len(bits) != width:
        raise BlockCompareError(f"the dump declares {name} {index} with {width} bits")
    return bits


def toggles(text, scope=SCOPE):
    """The 0 to 1 and 1 to 0 changes of each net declared in `scope` of a VCD, the span of the dump in ns, and the floating nets.

    A bus counts bit by bit as NAME[INDEX]. A net that stays at x or z
    throughout is floating; one that moves between a level and x or z fails.
    """
    path = scope.split("/")
    codes = {}
    stack = []
    scale = None
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            unit = " ".join(words[1:-1]) if words[-1] == "$end" else next(lines, "").strip()
            match = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", unit)
            if match is None:
                raise BlockCompareError(f"the dump's timescale {unit!r} is not understood")
            scale = int(match[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match[2]]
        elif words[0] == "$scope":
            stack.append(words[2] if len(words) > 2 else "")
        elif words[0] == "$upscope":
            if not stack:
                raise BlockCompareError("the dump closes a scope it never opened")
            stack.pop()
        elif words[0] == "$var" and stack == path:
            if len(words) < 6:
                raise BlockCompareError(f"dump declaration not understood: {line.strip()}")
            codes.setdefault(words[3], []).append(bus_bits(words[4], int(words[2]), words[5] if len(words) > 6 else ""))
        elif words[0] == "$enddefinitions":
            break
    if scale is None:
        raise BlockCompareError("the dump gives no timescale")
    if not codes:
        raise BlockCompareError(f"the dump declares no net in {scope}")
    values = {}
    counts = Counter()
    first = last = None

    def change(code, value):
        if code not in codes:
            return
        width = len(codes[code][0])
        if len(value) < width:
            value = value.rjust(width, value[0] if value[0] in "xz" else "0")
        for bits in codes[code]:
            for name, level in zip(bits, value[-width:]):
                before = values.get(name)
                if before is not None and before != level:
                    if before not in "01" or level not in "01":
                        raise BlockCompareError(f"the dump takes {name} from {before} to {level}")
                    counts[name] += 1
                values[name] = level

    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#") and line[1:].isdigit():
            stamp = int(line[1:]) * scale
            first = stamp if first is None else first
            last = stamp
        elif line[0] in "01xzXZ" and len(line) > 1:
            change(line[1:], line[0].lower())
        elif line[0] in "bB" and len(line.split()) == 2:
            value, code = line[1:].split()
            change(code, value.lower())
        else:
            raise BlockCompareError(f"dump line not understood: {line}")
    names = [name for bits in codes.values() for names in bits for name in names]
    unset = [name for name in names if name not in values]
    if unset:
        raise BlockCompareError(f"the dump never gives {', '.join(unset[:5])} a value")
    if first is None or last <= first:
        raise BlockCompareError("the dump spans no time")
    floating = [name for name in names if values[name] not in "01"]
    return {name: counts[name] for name in names if name not in floating}, last - first, floating


# OpenSTA on a block

@dataclass(frozen=True)
class Block:
    name: str
    netlist: Path
    top: str
    liberty: dict
    spef: dict


def kit_block():
    return Block("kit", KIT_NETLIST, KIT_TOP, KIT_LIBRARIES, {})


def own_block():
    return Block("etchloop", OWN_NETLIST, OWN_TOP, OWN_LIBRARIES, OWN_SPEF)


def block_script(liberty, netlist, top, spef, dump):
    lines = [
        f"# the {top} block for the block comparison, written by {PROGRAM}",
        f"read_liberty {tcl_word(liberty)}",
        "set_cmd_units -time ns -capacitance pF",
        f'puts "{MARKER}units"',
        "report_units",
        f"read_verilog {tcl_word(netlist)}",
        f"link_design {top}",
        f'puts "{MARKER}links"',
        LINK_CHECK,
    ]
    lines.append(f'puts "{MARKER}annotation"')
    if spef:
        lines += [f"read_spef {tcl_word(spef)}", "report_parasitic_annotation -report_unannotated"]
    lines += [
        f'puts "{MARKER}cells"',
        "foreach instance [get_cells *] {",
        "  set cell [get_lib_cells -of_objects $instance]",
        '  puts "instance [get_full_name $instance] [get_name $cell] [get_property $cell area]"',
        "}",
        f"set_input_transition {INPUT_SLEW} [all_inputs]",
        f"set_load {OUTPUT_LOAD} [all_outputs]",
        f'puts "{MARKER}paths"',
        "report_checks -unconstrained -path_delay max -group_path_count 100000 -endpoint_path_count 1 "
        f"-fields {{input_pin slew cap net}} -digits {blocktiming.DIGITS}",
        "",
        "# read_vcd needs a clock; the virtual one repeats the bench's vector period",
        f"create_clock -name vectors -period {PERIOD:g}",
        f'puts "{MARKER}vcd"',
        f"read_vcd -scope {SCOPE} {tcl_word(dump)}",
        f'puts "{MARKER}activity"',
        "report_activity_annotation -report_unannotated",
        f'puts "{MARKER}power"',
        "report_power -digits 6",
        f'puts "{MARKER}end"',
        "",
    ]
    return "\n".join(lines)


def read_cells(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or words[0] != "instance":
            raise BlockCompareError(f"cell list line not understood: {line.strip()}")
        try:
            area = float(words[3])
        except ValueError:
            raise BlockCompareError(f"cell list line gives no area: {line.strip()}") from None
        if not math.isfinite(area) or area < 0:
            raise BlockCompareError(f"cell list line gives a bad area: {line.strip()}")
        found.append((words[1], words[2], area))
    if not found:
        raise BlockCompareError("the cell list is empty")
    return found


def read_vcd_report(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not ANNOTATED.match(lines[0]):
        raise BlockCompareError(f"read_vcd's report is not understood: {lines[:2]}")
    count = int(ANNOTATED.match(lines[0])[1])
    if not count:
        raise BlockCompareError("read_vcd annotated no pin")
    return count


def read_activity(text, annotated):
    """Refuses any pin without an activity from the dump."""
    counts = {}
    listed = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        words = stripped.split()
        if stripped == "Unannotated pins:":
            inside = True
        elif inside and len(words) == 1:
            listed.append(words[0])
        elif not inside and len(words) == 2 and words[1].isdigit():
            counts[words[0]] = int(words[1])
        else:
            raise BlockCompareError(f"activity report line not understood: {stripped}")
    if counts.get("vcd") != annotated or "unannotated" not in counts:
        raise BlockCompareError(f"the activity report counts {counts}, against {annotated} pins that read_vcd annotated")
    if counts["unannotated"] or listed:
        raise BlockCompareError(f"{counts['unannotated']} pins have no activity from the dump, among them {', '.join(listed[:5])}")
    return annotated


POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)%$")


def read_power(text):
    """The design's power from report_power, in W, checked to be the sum of its groups."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    expected = [r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$", r"^Power\s+Power\s+Power\s+Power \(Watts\)$", r"^-{20,}$"]
    if len(lines) < 10 or not all(re.match(pattern, line) for pattern, line in zip(expected, lines)):
        raise BlockCompareError("the power report does not open with its column header")
    rows = {}
    for line in lines[3:3 + len(GROUPS)] + lines[4 + len(GROUPS):5 + len(GROUPS)]:
        match = POWER_ROW.match(line)
        if match is None:
            raise BlockCompareError(f"power report line not understood: {line}")
        try:
            values = [float(match[index]) for index in range(2, 6)]
        except ValueError:
            raise BlockCompareError(f"power report line not understood: {line}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise BlockCompareError(f"power report line with a negative or infinite power: {line}")
        rows[match[1]] = values
    if list(rows) != [*GROUPS, "Total"] or not re.match(r"^-{20,}$", lines[3 + len(GROUPS)]) or len(lines) != 6 + len(GROUPS) \
            or not re.match(r"^([0-9.]+%\s*){3}$", lines[-1]):
        raise BlockCompareError("the power report's rows are not its five groups and the total")
    for column in range(4):
        summed = sum(rows[group][column] for group in GROUPS)
        if not math.isclose(summed, rows["Total"][column], rel_tol=1e-4, abs_tol=1e-15):
            raise BlockCompareError("the power report's groups do not add up to its total")
    if not math.isclose(sum(rows["Total"][:3]), rows["Total"][3], rel_tol=1e-4, abs_tol=1e-15):
        raise BlockCompareError("the power report's parts do not add up to its total")
    return Power(*rows["Total"])


@dataclass(frozen=True)
class Figures:
    block: str
    corner: str
    liberty: str
    cells: tuple
    logic_area: float
    tap_area: float
    fill_area: float
    path: blocktiming.TimedPath
    paths: int
    power: Power

    @property
    def energy(self):
        """Energy of one operation in J: the power over the dump times the vector period."""
        return self.power.total * PERIOD * 1e-9

    def counts(self):
        return Counter(cell for _, cell, _ in self.cells)


def read_block(text, block, corner, liberty, library):
    names = ["units", "links", "annotation", "cells", "paths", "vcd", "activity", "power", "end"]
    parts = sections(text, names)
    read_units(parts["units"])
    read_links(parts["links"])
    if block.spef:
        try:
            blocktiming.read_annotation(parts["annotation"])
        except blocktiming.TimingError as error:
            raise BlockCompareError(str(error)) from None
    elif parts["annotation"].strip():
        raise BlockCompareError(f"the annotation section of a block without parasitics is not empty: {parts['annotation'].strip()}")
    if parts["end"].strip():
        raise BlockCompareError(f"the sta output goes on after its last section: {parts['end'].strip().splitlines()[0]}")
    cells = read_cells(parts["cells"])
    try:
        paths = blocktiming.read_paths(parts["paths"])
    except blocktiming.TimingError as error:
        raise BlockCompareError(str(error)) from None
    read_activity(parts["activity"], read_vcd_report(parts["vcd"]))
    areas = {"logic": 0.0, "tap": 0.0, "fill": 0.0}
    for instance, cell, area in cells:
        if library.cell(cell).get_groups("pin"):
            areas["logic"] += area
        elif cell in tap.NAMES:
            areas["tap"] += area
        elif cell in fill.NAMES:
            areas["fill"] += area
        else:
            raise BlockCompareError(f"{instance} is a {cell}, which has no pin and is neither a tap nor a fill cell")
    return Figures(block.name, corner, liberty, tuple(cells), areas["logic"], areas["tap"], areas["fill"],
                   blocktiming.worst(paths), len(paths), read_power(parts["power"]))


def time_block(block, corner, dump, folder, root=".", liberty=None):
    """Area, worst path and power of one block at one corner in one sta run."""
    root = Path(root)
    liberty = liberty or block.liberty[corner]
    paths = [block.netlist, liberty, *([block.spef[corner]] if block.spef else [])]
    for path in paths:
        if not (root / path).is_file():
            raise BlockCompareError(f"{path} is missing")
    library = Library(liberty, root)
    script = block_script((root / liberty).resolve(), (root / block.netlist).resolve(), block.top,
                          (root / block.spef[corner]).resolve() if block.spef else None, Path(dump).resolve())
    try:
        text = run_sta(script, root / folder, root)
    except LibCompareError as error:
        raise BlockCompareError(str(error)) from None
    return read_block(text, block, corner, liberty, library)


# reStructuredText

def cell_list(figures):
    counts = figures.counts()
    areas = {}
    for _, cell, area in figures.cells:
        areas[cell] = areas.get(cell, 0.0) + area
    return [(cell, counts[cell], areas[cell]) for cell in sorted(counts)]


def block_section(results, activities, run, seed=SEED, inputs=None):
    """The block comparison: area, worst path and energy per operation of both blocks at each corner.

    `inputs` maps a corner to the kit block's cells whose tables give their input pins an energy.
    """
    own_files = ", ".join(f"``{item.liberty}``" for item in results if item.block == "etchloop")
    kit_files = ", ".join(f"``{item.liberty}``" for item in results if item.block == "kit")
    vectors_used = {activity.vectors for activity in activities.values()}
    if len(vectors_used) != 1:
        raise BlockCompareError(f"the blocks ran {sorted(vectors_used)} vectors, not one list")
    vectors_used = vectors_used.pop()
    rows = []
    for item in results:
        path = item.path
        rows.append([item.block, item.corner, f"{item.logic_area:.1f}", f"{item.tap_area:.1f}",
                     f"{path.arrival:.3f}", f"{path.start} {path.start_edge} to {path.end} {path.end_edge}, {len(path.stages)} stages",
                     f"{activities[item.block].per_operation():.1f}", f"{item.energy * 1e12:.3f}"])
    cells = []
    for item in results:
        if item.corner != results[0].corner:
            continue
        cells += [[item.block, cell, count, f"{area:.1f}"] for cell, count, area in cell_list(item)]
    parts = [
        heading("Block"),
        "",
        "The release 1 block's function, ``block/comparator_model.v``, is synthesised by Yosys and ABC onto the kit's "
        "cells of the tt fixture Liberty with ``block/kit_synthesis.ys``, and compared with the routed etchloop "
        "block of ``make block``. OpenSTA reads each netlist with each corner's Liberty file, the etchloop block with "
        f"its SPEF and the kit's block with none, since it is not placed. Inputs switch in {INPUT_SLEW:g} ns and "
        f"every output drives {OUTPUT_LOAD * 1000:g} fF. The etchloop block was read with {own_files} and the kit's "
        f"with {kit_files}. The figures were made by {run.cite()}.",
        "",
        "Icarus runs both netlists, without cell delays, over the same "
        f"{vectors_used} vectors drawn with seed {seed}, one every {PERIOD:g} ns, and checks each output against "
        "``comparator_model``. OpenSTA reads the dump with ``read_vcd`` under a virtual clock of that period, and the "
        f"energy per operation is ``report_power``'s total times the period of {PERIOD:g} ns. The simulation has no "
        "glitches, so neither block's figure holds glitch energy, and the energy that the block's input pins take from "
        "their drivers is in neither, since no cell of the block drives them. Each output of a DCVSL cell holds half "
        "of an event's internal energy in its tables, so ``report_power`` counts every dand2_1 and dxor2_1 event "
        "once."
        + "".join(f" At {corner} the kit's tables give an energy on the input pins of {listing(cells)}, which the kit "
                  "block's figure there includes." for corner, cells in (inputs or {}).items() if cells),
        "",
        "The logic area counts the cells that have signal pins. The routed block's taps stand apart, and its fill "
        "cells, which take up the rest of the floorplan, are left out. The kit's block is not placed and has neither.",
        "",
        list_table(["Block", "Corner", "Logic area (um2)", "Tap area (um2)", "Worst path (ns)", "Path",
                    "Net changes per operation", "Energy per operation (pJ)"], rows),
        "",
        f"The cells of each block, made by {run.cite()}:",
        "",
        list_table(["Block", "Cell", "Count", "Area (um2)"], cells),
        "",
    ]
    return section(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--command", default=PROGRAM, help="the command line that the report names")
    parser.add_argument("--commit", help="the commit that the report names, by default git describe of the root")
    args = parser.parse_args(argv)
    started = time.monotonic()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in KIT_LIBRARIES]
    if unknown:
        parser.error(f"no libraries of the corner {', '.join(unknown)}")
    run = Run(args.command, args.commit or commit_of(args.root))
    results = []
    try:
        counts = synthesise(args.root)
        print(f"kit block: {sum(counts.values())} cells, " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
        models = [KIT_MODELS]
        own_models = sorted(path.relative_to(args.root) for path in (args.root / OWN_CELLS).glob("etchloop_hv__*.v"))
        if not own_models:
            raise BlockCompareError(f"{OWN_CELLS}/ holds no cell models")
        dumps = {
            "kit": simulate(KIT_NETLIST, KIT_TOP, models, args.out / "kit", args.root),
            "etchloop": simulate(OWN_NETLIST, OWN_TOP, own_models, args.out / "etchloop", args.root),
        }
        for block in (kit_block(), own_block()):
            for corner in corners:
                results.append(time_block(block, corner, dumps[block.name].dump, args.out / block.name / corner, args.root))
    except (BlockCompareError, LibCompareError) as error:
        print(f"block comparison: FAIL, {error}")
        return 1
    for name, activity in dumps.items():
        print(f"{name} block: {activity.vectors} vectors, {activity.per_operation():.2f} net changes an operation over {activity.span:g} ns")
    for item in results:
        print(f"{item.block} {item.corner}: logic area {item.logic_area:.2f} um2, taps {item.tap_area:.2f} um2, fill {item.fill_area:.2f} um2; "
              f"worst path {item.path.arrival:.4f} ns ({item.path.describe()}, {len(item.path.stages)} stages, of {item.paths} paths); "
              f"power {item.power.total * 1e6:.3f} uW (internal {item.power.internal * 1e6:.3f}, switching {item.power.switching * 1e6:.3f}, "
              f"leakage {item.power.leakage * 1e9:.3f} nW), {item.energy * 1e12:.4f} pJ an operation at {PERIOD:g} ns")
    (args.root / args.out).mkdir(parents=True, exist_ok=True)
    inputs = {corner: input_energy(Library(KIT_LIBRARIES[corner], args.root), [cell.removeprefix(f"{KIT}__") for cell in sorted(counts)])
              for corner in corners}
    (args.root / args.out / "block.rst").write_text(block_section(results, dumps, run, inputs=inputs))
    print(f"block comparison: ok, section in {args.out / 'block.rst'}, in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
