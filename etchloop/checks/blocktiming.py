import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from etchloop.cells import SUPPLIES
from etchloop import checks
from etchloop.checks import pathspice

PROGRAM = "python -m etchloop.checks.blocktiming"

# the datasheet point of the architecture, in the script's units of ns and pF
INPUT_SLEW = 0.2
OUTPUT_LOAD = 0.010
DIGITS = 6

# OpenSTA takes well under a second on the release 1 block, so a run still
# going at this ceiling is stuck, and fails
TIME_LIMIT = 600

EDGES = {"^": "rise", "v": "fall"}
SECTIONS = ("units", "links", "annotation", "nets", "paths", "end")
MARKER = checks.STA_MARKER


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_net: str
    output_net: str
    wire: float
    delay: float
    arrival: float
    load: float
    slew: float

    def arc(self):
        return f"{self.input_pin} {self.input_edge} to {self.output_pin} {self.output_edge}"


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    start_edge: str
    end_edge: str
    arrival: float
    stages: tuple

    def describe(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: Path
    spef: Path


def corner_of(text):
    name, equals, files = text.partition("=")
    parts = files.split(",")
    if not equals or not name or len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"a corner is NAME=LIBERTY,SPEF, not {text!r}")
    return Corner(name, Path(parts[0]), Path(parts[1]))


def tcl_word(path):
    text = str(path)
    if any(character in text for character in "{}\\\n"):
        raise TimingError(f"path {text} cannot be written as one Tcl word")
    return "{" + text + "}"


def script(corner, netlist, top):
    """The OpenSTA script of one corner, which prints each section after a marker line."""
    return "\n".join([
        f"# {corner.name} corner of {top}, written by {PROGRAM}",
        f"read_liberty {tcl_word(corner.liberty)}",
        "set_cmd_units -time ns -capacitance pF",
        f"puts \"{MARKER}units\"",
        "report_units",
        f"read_verilog {tcl_word(netlist)}",
        f"link_design {top}",
        "",
        f"puts \"{MARKER}links\"",
        checks.STA_LINK_CHECK,
        f"read_spef {tcl_word(corner.spef)}",
        f"puts \"{MARKER}annotation\"",
        "report_parasitic_annotation -report_unannotated",
        f"puts \"{MARKER}nets\"",
        "puts \"nets [llength [get_nets *]]\"",
        "",
        "# no clock: every input to output path is unconstrained",
        f"set_input_transition {INPUT_SLEW} [all_inputs]",
        f"set_load {OUTPUT_LOAD} [all_outputs]",
        "",
        "# the worst path to each output, the worst of which is the block's",
        f"puts \"{MARKER}paths\"",
        "report_checks -unconstrained -path_delay max -group_path_count 100000 -endpoint_path_count 1 "
        f"-fields {{input_pin slew cap net}} -digits {DIGITS}",
        f"puts \"{MARKER}end\"",
        "",
    ])


def run_sta(text, folder, root, limit=TIME_LIMIT):
    """Runs one script with sta from `root` and returns what it printed."""
    return checks.run_sta(text, folder, root, TimingError, limit, "timing.tcl")


def sections(text):
    """The text after each marker line, refusing a missing, repeated, unknown or misplaced section."""
    return checks.sta_sections(text, SECTIONS, TimingError)


def read_units(text):
    checks.sta_units(text, TimingError)


def read_links(text):
    checks.sta_links(text, TimingError)


ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def read_annotation(text):
    """Refuses any driver without parasitics but the supply ports, which the SPEF never carries."""
    counts = {}
    listed = {}
    current = None
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION.match(line.strip())
        if match:
            current = match[2]
            if current in counts:
                raise TimingError(f"the annotation report gives the {current} drivers twice")
            counts[current] = int(match[1])
            listed[current] = []
        elif current is not None and line.startswith(" ") and len(line.split()) == 1:
            listed[current].append(line.strip())
        else:
            raise TimingError(f"annotation report line not understood: {line.strip()}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise TimingError(f"the annotation report gives no count of {kind} drivers")
        if len(listed[kind]) != counts[kind]:
            raise TimingError(f"the annotation report counts {counts[kind]} {kind} drivers and lists {len(listed[kind])}")
    signals = [name for name in listed["unannotated"] if name not in SUPPLIES]
    bad = signals + listed["partially unannotated"]
    if bad:
        raise TimingError(f"the SPEF leaves {len(bad)} drivers without parasitics, among them {', '.join(bad[:5])}")
    return len(listed["unannotated"])


def read_net_count(text):
    words = text.split()
    if len(words) != 2 or words[0] != "nets" or not words[1].isdigit():
        raise TimingError(f"net count not understood: {text.strip()!r}")
    return int(words[1])


HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
POINT = re.compile(r"^ (?P<edge>[\^v ]) (?P<text>\S.*?)\s*$")
PORT = re.compile(r"^(?P<name>\S+) \((?P<direction>in|out)\)$")
NET = re.compile(r"^(?P<name>\S+) \(net\)$")
PIN = re.compile(r"^(?P<instance>\S+)/(?P<pin>[^/\s]+) \((?P<cell>\S+)\)$")
DASHES = re.compile(r"^-{20,}$")
COLUMNS = ("cap", "slew", "delay", "time")


def columns(header):
    """The right edge of each number column, to which sta aligns its values."""
    return [header.index(word) + len(word) for word in ("Cap", "Slew", "Delay", "Time")]


@dataclass(frozen=True)
class Point:
    number: int
    kind: str
    name: str
    edge: str
    values: dict
    instance: str = ""
    pin: str = ""
    cell: str = ""


def point(number, line, edges):
    def refuse(why):
        return TimingError(f"path line {number} is not understood ({why}): {line.rstrip()}")

    values = {}
    start = 0
    for column, end in zip(COLUMNS, edges):
        field = line[start:end].strip()
        start = end
        if not field:
            continue
        try:
            values[column] = float(field)
        except ValueError:
            raise refuse(f"{column} is not a number") from None
    match = POINT.match(line[start:])
    if match is None:
        raise refuse("no description after the numbers")
    edge, text = EDGES.get(match["edge"], ""), match["text"]
    if text == "input external delay":
        kind, name, needed = "external", "", ("delay", "time")
    elif text == "data arrival time":
        kind, name, needed = "arrival", "", ("time",)
    elif port := PORT.match(text):
        kind, name = port["direction"], port["name"]
        needed = ("cap", "slew", "delay", "time") if kind == "in" else ("slew", "delay", "time")
    elif net := NET.match(text):
        kind, name, needed = "net", net["name"], ()
    elif pin := PIN.match(text):
        found = Point(number, "pin", f"{pin['instance']}/{pin['pin']}", edge, values, pin["instance"], pin["pin"], pin["cell"])
        if "cap" in values:
            if set(values) != set(COLUMNS):
                raise refuse("an output pin needs a load, a slew, a delay and a time")
        elif set(values) != {"slew", "delay", "time"}:
            raise refuse("an input pin needs a slew, a delay and a time")
        if not edge:
            raise refuse("a pin without an edge")
        return found
    else:
        raise refuse("unknown description")
    if set(values) != set(needed):
        raise refuse(f"{text} needs {', '.join(needed) or 'no number'}")
    if kind in ("external", "in", "out") and not edge:
        raise refuse(f"{text} without an edge")
    if kind in ("net", "arrival") and edge:
        raise refuse(f"{text} with an edge")
    return Point(number, kind, name, edge, values)


def stages_of(points):
    """The path's start, its end and the cell stages between them, from the points in report order."""
    if not points or points[0].kind != "external":
        raise TimingError("a path does not open with the input external delay")
    rest = points[1:]
    if not rest or rest[0].kind != "in":
        raise TimingError("a path does not start at an input port")
    if rest[-1].kind != "arrival" or len(rest) < 3 or rest[-2].kind != "out":
        raise TimingError("a path does not end at an output port and its arrival")
    start, end = rest[0], rest[-2]
    body = rest[1:-2]
    stages = []
    net = None
    index = 0
    while index < len(body):
        here = body[index]
        if here.kind == "net":
            if net is not None:
                raise TimingError(f"path line {here.number}: two nets follow each other")
            net = here.name
            index += 1
            continue
        if here.kind != "pin" or "cap" in here.values:
            raise TimingError(f"path line {here.number}: {here.name} stands where an input pin is expected")
        if net is None:
            raise TimingError(f"path line {here.number}: no net leads to {here.name}")
        if index + 1 == len(body):
            raise TimingError(f"path line {here.number}: {here.name} is the last pin, and the output port follows it")
        out = body[index + 1]
        if out.kind != "pin" or "cap" not in out.values or out.instance != here.instance:
            raise TimingError(f"path line {out.number}: {here.name} is not followed by an output pin of {here.instance}")
        if out.cell != here.cell:
            raise TimingError(f"path line {out.number}: {here.instance} is named {here.cell} and {out.cell}")
        after = body[index + 2] if index + 2 < len(body) else None
        if after is None or after.kind != "net":
            raise TimingError(f"path line {out.number}: no net follows {out.name}")
        stages.append(Stage(
            instance=here.instance, cell=here.cell, input_pin=here.pin, output_pin=out.pin,
            input_edge=here.edge, output_edge=out.edge, input_net=net, output_net=after.name,
            wire=here.values["delay"], delay=out.values["delay"], arrival=out.values["time"],
            load=out.values["cap"], slew=out.values["slew"],
        ))
        net = None
        index += 2
    if net is None:
        raise TimingError(f"path line {end.number}: no net leads to the output port {end.name}")
    if stages and stages[-1].output_net != net:
        raise TimingError(f"path line {end.number}: the net {net} is not the last stage's {stages[-1].output_net}")
    return start, end, tuple(stages)


def read_paths(text):
    """Every path of a report_checks report, in report order."""
    paths = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        stripped = line.strip()
        if not stripped or DASHES.match(stripped) or stripped == "(Path is unconstrained)":
            continue
        if stripped == "No paths found.":
            raise TimingError("the report holds no path: sta found none")
        if not stripped.startswith("Startpoint: "):
            raise TimingError(f"path line {index} is not understood (outside a path): {stripped}")
        startpoint = stripped.split()[1]
        header = None
        while index < len(lines):
            line = lines[index]
            index += 1
            if HEADER.match(line):
                header = line
                break
            if not line.strip().startswith(("Endpoint: ", "Path Group: ", "Path Type: ")) and line.strip():
                raise TimingError(f"path line {index} is not understood (in a path's head): {line.strip()}")
        if header is None:
            raise TimingError(f"the path from {startpoint} has no column header")
        if index >= len(lines) or not DASHES.match(lines[index].strip()):
            raise TimingError(f"path line {index + 1}: the column header of the path from {startpoint} is not underlined")
        index += 1
        edges = columns(header)
        points = []
        while index < len(lines):
            line = lines[index]
            index += 1
            found = point(index, line, edges)
            points.append(found)
            if found.kind == "arrival":
                break
        else:
            raise TimingError(f"the path from {startpoint} ends before its data arrival time")
        start, end, stages = stages_of(points)
        if start.name != startpoint:
            raise TimingError(f"the path from {startpoint} starts at {start.name}")
        arrival = points[-1].values["time"]
        if abs(arrival - end.values["time"]) > 10 ** -DIGITS:
            raise TimingError(f"the path from {startpoint} arrives at {arrival} ns, and its last point at {end.values['time']} ns")
        paths.append(TimedPath(start.name, end.name, start.edge, end.edge, arrival, stages))
    if not paths:
        raise TimingError("the report holds no path")
    return paths


def worst(paths):
    """The path of the greatest arrival, the first of equal ones in report order."""
    if not paths:
        raise TimingError("no path to take the worst of")
    found = paths[0]
    for path in paths[1:]:
        if path.arrival > found.arrival:
            found = path
    return found


@dataclass(frozen=True)
class Timing:
    corner: Corner
    path: TimedPath
    paths: int
    nets: int
    unannotated: int


def read_run(text, corner):
    parts = sections(text)
    read_units(parts["units"])
    read_links(parts["links"])
    unannotated = read_annotation(parts["annotation"])
    nets = read_net_count(parts["nets"])
    if parts["end"].strip():
        raise TimingError(f"the sta output goes on after its last section: {parts['end'].strip().splitlines()[0]}")
    paths = read_paths(parts["paths"])
    return Timing(corner, worst(paths), len(paths), nets, unannotated)


def time_corner(corner, netlist, top, root, folder):
    for what, path in (("Liberty file", corner.liberty), ("SPEF", corner.spef), ("netlist", netlist)):
        if not (Path(root) / path).is_file():
            raise TimingError(f"{what} {path} is missing")
    text = run_sta(script(corner, netlist, top), folder, root)
    return read_run(text, corner)


def table(timing):
    path = timing.path
    supplies = f", {timing.unannotated} supply nets without" if timing.unannotated else ""
    lines = [
        f"{timing.corner.name}: worst of {timing.paths} paths is {path.describe()}, arrival {path.arrival:.4f} ns, "
        f"{len(path.stages)} cell stages; inputs at {INPUT_SLEW:g} ns, outputs into {OUTPUT_LOAD * 1000:g} fF; "
        f"{timing.nets - timing.unannotated} of {timing.nets} nets with parasitics{supplies}",
        f"  {'instance':<14} {'cell':<22} {'arc':<20} {'delay (ns)':>10} {'arrival (ns)':>12} {'load (fF)':>9}  net",
    ]
    for stage in path.stages:
        lines.append(f"  {stage.instance:<14} {stage.cell:<22} {stage.arc():<20} {stage.delay:>10.4f} {stage.arrival:>12.4f} "
                     f"{stage.load * 1000:>9.2f}  {stage.output_net}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--corner", type=corner_of, action="append", required=True, help="NAME=LIBERTY,SPEF, once a corner")
    parser.add_argument("--opinion", default="tt", help="the corner whose worst path ngspice simulates")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/etchloop.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/block/timing"))
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)
    names = [corner.name for corner in args.corner]
    if len(set(names)) < len(names):
        parser.error("a corner is given twice")
    if args.opinion not in names:
        parser.error(f"the second opinion's corner {args.opinion} is not among the corners")
    started = time.monotonic()
    root = args.root
    failed = 0
    timings = {}
    for corner in args.corner:
        try:
            timings[corner.name] = time_corner(corner, args.netlist, args.top, root, root / args.out / corner.name)
        except TimingError as error:
            failed += 1
            print(f"{corner.name}: FAIL, {error}")
            continue
        for line in table(timings[corner.name]):
            print(line)
    opinion = None
    if args.opinion in timings:
        timing = timings[args.opinion]
        try:
            opinion = pathspice.second_opinion(
                timing.path, corner=args.opinion, liberty=root / timing.corner.liberty, spef=root / timing.corner.spef,
                netlist=root / args.netlist, top=args.top, extracted=root / args.extracted, limits=root / args.limits,
                folder=root / args.out / args.opinion / "ngspice", slew=INPUT_SLEW, load=OUTPUT_LOAD * 1e-12,
            )
        except (pathspice.OpinionError, TimingError) as error:
            failed += 1
            print(f"second opinion at {args.opinion}: FAIL, {error}")
        else:
            for line in opinion.lines():
                print(line)
            failed += not opinion.agrees
    else:
        failed += 1
        print(f"second opinion at {args.opinion}: FAIL, no worst path at {args.opinion}")
    worst_paths = "; ".join(f"{name} {timing.path.arrival:.4f} ns ({timing.path.describe()})" for name, timing in timings.items())
    verdict = "FAIL" if failed else "ok"
    agreement = opinion.summary() if opinion else "no second opinion"
    print(f"block timing: {verdict}, worst path {worst_paths or 'none'}; {agreement}; "
          f"{failed} failing, in {time.monotonic() - started:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
