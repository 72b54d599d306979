import argparse
import math
import re
import subprocess
import sys
import textwrap
import time
from bisect import bisect_right
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from liberty.parser import parse_boolean_function, parse_liberty

from etchloop import checks
from etchloop.checks import read_text

PROGRAM = "python -m etchloop.libcompare"
OWN = "etchloop_hv"
KIT = "sky130_fd_sc_hvl"
KIT_FOLDER = "tests/fixtures/sky130_fd_sc_hvl"
LIBRARIES = {
    "tt": ("lib/etchloop_hv__tt_025C_3v30.lib", f"{KIT_FOLDER}/{KIT}__tt_025C_3v30.lib"),
    "ss": ("lib/etchloop_hv__ss_100C_3v00.lib", f"{KIT_FOLDER}/{KIT}__ss_100C_3v00.lib"),
}

# the datasheet point in ns and pF
SLEW = 0.2
LOAD = 0.010
# six equal stages, each output into the next stage's input and 2 fF of wire
STAGES = 6
MEASURED = 4
WIRE = 0.002
# transitions per ns on every pin of a chain
DENSITY = 0.1
EDGES = ("rise", "fall")
MARKER = checks.STA_MARKER

# OpenSTA reads the chains of one corner in well under a second
TIME_LIMIT = 300

# the variables of a delay table, and the one OpenSTA 3.1 takes for the input
# slew of an internal power table, where it refuses input_net_transition
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
POWER_SLEW_VARIABLE = "input_transition_time"


class LibCompareError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    command: str
    commit: str

    def cite(self):
        return f"``{self.command}`` at commit {self.commit}"


# the cells compared and their stages

@dataclass(frozen=True)
class Stage:
    cell: str
    inputs: tuple
    outputs: tuple
    held: tuple = ()


OWN_STAGES = {
    "inv_1": Stage(f"{OWN}__inv_1", ("A",), ("Y",)),
    "dand2_1": Stage(f"{OWN}__dand2_1", ("A", "A_N"), ("X", "X_N"), (("B", 1), ("B_N", 0))),
    "dxor2_1": Stage(f"{OWN}__dxor2_1", ("A", "A_N"), ("X", "X_N"), (("B", 0), ("B_N", 1))),
}
KIT_STAGES = {
    "inv_1": Stage(f"{KIT}__inv_1", ("A",), ("Y",)),
    "and2_1": Stage(f"{KIT}__and2_1", ("A",), ("X",), (("B", 1),)),
    "nand2_1": Stage(f"{KIT}__nand2_1", ("A",), ("Y",), (("B", 1),)),
    "xor2_1": Stage(f"{KIT}__xor2_1", ("A",), ("X",), (("B", 0),)),
    "xnor2_1": Stage(f"{KIT}__xnor2_1", ("A",), ("Y",), (("B", 0),)),
}


@dataclass(frozen=True)
class Pairing:
    own: str
    output: str
    kit: str
    kit_output: str

    def label(self):
        return f"{self.own} {self.output} against {self.kit} {self.kit_output}"


COMPARED = (
    Pairing("inv_1", "Y", "inv_1", "Y"),
    Pairing("dand2_1", "X", "and2_1", "X"),
    Pairing("dand2_1", "X_N", "nand2_1", "Y"),
    Pairing("dxor2_1", "X", "xor2_1", "X"),
    Pairing("dxor2_1", "X_N", "xnor2_1", "Y"),
)
# area and energy go against the kit cells that make both rails
RAILS = {"inv_1": ("inv_1",), "dand2_1": ("and2_1", "nand2_1"), "dxor2_1": ("xor2_1", "xnor2_1"), "tie_1": ("conb_1",)}


def own_cell(short):
    return f"{OWN}__{short}"


def kit_cell(short):
    return f"{KIT}__{short}"


# Liberty

def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def evaluate(expression, state, where):
    """Whether a parsed Liberty expression holds in `state`, which must give every pin it names."""
    names = {str(symbol) for symbol in expression.free_symbols}
    unknown = names - set(state)
    if unknown:
        raise LibCompareError(f"{where} names {', '.join(sorted(unknown))}, which the state leaves open")
    return bool(expression.subs({symbol: bool(state[str(symbol)]) for symbol in expression.free_symbols}))


def parsed(text, where):
    try:
        return parse_boolean_function(text)
    except Exception as error:
        raise LibCompareError(f"{where}: {text!r} cannot be read: {error}") from None


def cell_of(axis, point, what, where):
    """The index i of the grid interval axis[i] to axis[i + 1] that holds `point`."""
    if not axis[0] <= point <= axis[-1]:
        raise LibCompareError(f"{where}: the {what} {point:g} lies outside the table, {axis[0]:g} to {axis[-1]:g}")
    return min(max(bisect_right(axis, point), 1), len(axis) - 1) - 1


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple
    where: str

    def at(self, slew, load):
        """Bilinear interpolation between the four grid points around (slew, load), refusing a point outside the grid."""
        row = cell_of(self.slews, slew, "slew", self.where)
        column = cell_of(self.loads, load, "load", self.where)
        s0, s1 = self.slews[row], self.slews[row + 1]
        c0, c1 = self.loads[column], self.loads[column + 1]
        u = (slew - s0) / (s1 - s0)
        v = (load - c0) / (c1 - c0)
        low, high = self.values[row], self.values[row + 1]
        return ((1 - u) * (1 - v) * low[column] + (1 - u) * v * low[column + 1]
                + u * (1 - v) * high[column] + u * v * high[column + 1])


def numbers(text, where):
    try:
        found = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibCompareError(f"{where}: {text!r} is not a list of numbers") from None
    if not found or not all(math.isfinite(value) for value in found):
        raise LibCompareError(f"{where}: {text!r} is not a list of finite numbers")
    return found


def listed(value):
    return value if isinstance(value, list) else [value]


def rising(values, where):
    if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
        raise LibCompareError(f"{where}: the index does not rise over two points or more")
    return tuple(values)


class Library:
    def __init__(self, path, root="."):
        self.path = Path(path)
        text = read_text(Path(root) / path, "Liberty file", LibCompareError, path)
        try:
            self.group = parse_liberty(text)
        except Exception as error:
            raise LibCompareError(f"Liberty file {path} cannot be read: {error}") from None
        if self.group.group_name != "library" or not self.group.args:
            raise LibCompareError(f"Liberty file {path} holds no library")
        self.name = text_of(self.group.args[0])
        for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V")):
            if text_of(self.group.get(key, "none")) != unit:
                raise LibCompareError(f"{self.name} gives {key} {text_of(self.group.get(key, 'none'))}, not {unit}")
        capacitance = self.group.get("capacitive_load_unit")
        if not isinstance(capacitance, list) or len(capacitance) != 2 or float(capacitance[0]) != 1 or text_of(capacitance[1]).lower() != "pf":
            raise LibCompareError(f"{self.name} gives capacitive_load_unit {capacitance}, not 1 pf")
        self.vdd = self.number(self.group, "nom_voltage", self.name)
        self.cells = {text_of(cell.args[0]): cell for cell in self.group.get_groups("cell")}

    def number(self, group, key, where):
        if key not in group:
            raise LibCompareError(f"{where} has no {key}")
        try:
            value = float(text_of(group[key]))
        except (TypeError, ValueError):
            raise LibCompareError(f"{where}: {key} is {group[key]!r}, not a number") from None
        if not math.isfinite(value):
            raise LibCompareError(f"{where}: {key} is not finite")
        return value

    def cell(self, name):
        if name not in self.cells:
            raise LibCompareError(f"{self.name} has no cell {name}")
        return self.cells[name]

    def area(self, name):
        return self.number(self.cell(name), "area", f"{name} in {self.name}")

    def pin(self, cell, name):
        found = self.cell(cell).get_groups("pin", name)
        if len(found) != 1:
            raise LibCompareError(f"{cell} in {self.name} has {len(found)} pins {name}")
        return found[0]

    def inputs(self, cell):
        return [text_of(pin.args[0]) for pin in self.cell(cell).get_groups("pin") if text_of(pin.get("direction")) == "input"]

    def function(self, cell, pin):
        group = self.pin(cell, pin)
        if "function" not in group:
            raise LibCompareError(f"{cell} pin {pin} in {self.name} has no function")
        return parsed(text_of(group["function"]), f"{cell} pin {pin} function")

    def levels(self, cell, state):
        """`state` in true inputs, with the complement of each given input at the opposite level."""
        found = dict(state)
        for pin in self.inputs(cell):
            if pin.endswith("_N") and pin[:-2] in state:
                found[pin] = 1 - state[pin[:-2]]
        return found

    def timing(self, cell, output, related, side):
        """The one timing group of `output` from `related` whose condition holds with the other inputs at `side`."""
        where = f"{cell} {related} to {output} in {self.name}"
        state = self.levels(cell, side)
        found = []
        for group in self.pin(cell, output).get_groups("timing"):
            if text_of(group.get("related_pin")) != related:
                continue
            if "when" in group and not evaluate(parsed(text_of(group["when"]), where), state, f"{where} when"):
                continue
            found.append(group)
        if len(found) != 1:
            raise LibCompareError(f"{where}: {len(found)} timing groups hold at {side or 'no side state'}")
        return found[0]

    def template(self, name, where):
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.group.get_groups(kind, name)
            if found:
                return found[0]
        raise LibCompareError(f"{where}: no template {name}")

    def table(self, group, kind, where):
        found = group.get_groups(kind)
        if len(found) != 1:
            raise LibCompareError(f"{where}: {len(found)} {kind} tables")
        table = found[0]
        where = f"{where} {kind}"
        if not table.args:
            raise LibCompareError(f"{where} names no template")
        template = self.template(text_of(table.args[0]), where)
        variables = [text_of(template.get(f"variable_{axis}", "")) for axis in (1, 2)]
        axes = []
        for axis in (1, 2):
            source = table if f"index_{axis}" in table else template
            if f"index_{axis}" not in source:
                raise LibCompareError(f"{where} has no index_{axis}")
            axes.append(rising(numbers(" ".join(text_of(part) for part in listed(source[f"index_{axis}"])), where), where))
        if "values" not in table:
            raise LibCompareError(f"{where} has no values")
        rows = [numbers(text_of(line), where) for line in listed(table["values"])]
        if variables == [LOAD_VARIABLE, SLEW_VARIABLE]:
            if any(len(line) != len(rows[0]) for line in rows):
                raise LibCompareError(f"{where}: the rows of values differ in length")
            axes.reverse()
            rows = [list(column) for column in zip(*rows)]
        elif variables[0] not in (SLEW_VARIABLE, POWER_SLEW_VARIABLE) or variables[1] != LOAD_VARIABLE:
            raise LibCompareError(f"{where}: the axes are {variables}, not the input slew and the load")
        slews, loads = axes
        if len(rows) != len(slews) or any(len(line) != len(loads) for line in rows):
            raise LibCompareError(f"{where}: the values are not {len(slews)} rows of {len(loads)}")
        return Table(slews, loads, tuple(tuple(line) for line in rows), f"{where} of {self.name}")


# arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edge: str
    side: tuple
    sense: int

    def label(self):
        held = ", ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin} to {self.output} {self.edge}" + (f", {held}" if held else "")


def sense_of(library, cell, output, pin, side):
    """+1 where `output` follows `pin` with the other true inputs at `side`, -1 where it inverts it, 0 where it holds."""
    function = library.function(cell, output)
    where = f"{cell} {output} function"
    low = evaluate(function, library.levels(cell, {**dict(side), pin: 0}), where)
    high = evaluate(function, library.levels(cell, {**dict(side), pin: 1}), where)
    return int(high) - int(low)


def true_inputs(library, cell):
    pins = library.inputs(cell)
    return [pin for pin in pins if not (pin.endswith("_N") and pin[:-2] in pins)]


def arcs_of(library, cell, output):
    """Every arc of `output`: each true input, each state of the others in which the output follows it, each edge."""
    found = []
    pins = true_inputs(library, cell)
    for pin in pins:
        others = [other for other in pins if other != pin]
        for levels in product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            sense = sense_of(library, cell, output, pin, side)
            if sense:
                found += [Arc(pin, output, edge, side, sense) for edge in EDGES]
    return found


def compared_arcs(own, kit, pairing):
    """The kit cell's arcs, after checking that both outputs have one function of the same true inputs."""
    own_name, kit_name = own_cell(pairing.own), kit_cell(pairing.kit)
    pins = true_inputs(kit, kit_name)
    if sorted(true_inputs(own, own_name)) != sorted(pins):
        raise LibCompareError(f"{pairing.label()}: the true inputs differ, {true_inputs(own, own_name)} against {pins}")
    own_function, kit_function = own.function(own_name, pairing.output), kit.function(kit_name, pairing.kit_output)
    for levels in product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        mine = evaluate(own_function, own.levels(own_name, state), f"{own_name} {pairing.output}")
        theirs = evaluate(kit_function, kit.levels(kit_name, state), f"{kit_name} {pairing.kit_output}")
        if mine != theirs:
            raise LibCompareError(f"{pairing.label()}: the functions differ at {state}")
    return arcs_of(kit, kit_name, pairing.kit_output)


SENSES = {"positive_unate": 1, "negative_unate": -1}


def delay(library, cell, output, arc, slew=SLEW, load=LOAD):
    """The arc's delay in ns at the given point of the table of the timing group that holds at its side state."""
    group = library.timing(cell, output, arc.pin, dict(arc.side))
    stated = SENSES.get(text_of(group.get("timing_sense", "")))
    if stated is not None and stated != arc.sense:
        raise LibCompareError(f"{cell} {arc.pin} to {output} at {dict(arc.side)} is {text_of(group['timing_sense'])} in {library.name}, against the function")
    return library.table(group, f"cell_{arc.edge}", f"{cell} {arc.pin} to {output}").at(slew, load)


@dataclass(frozen=True)
class Point:
    corner: str
    pairing: Pairing
    arc: Arc
    own: float
    kit: float

    @property
    def ratio(self):
        return self.own / self.kit


def datasheet(libraries, pairings=COMPARED):
    """Every compared arc at the datasheet point, from `libraries`, which maps a corner to (own, kit) Library."""
    found = []
    for corner, (own, kit) in libraries.items():
        for pairing in pairings:
            for arc in compared_arcs(own, kit, pairing):
                mine = delay(own, own_cell(pairing.own), pairing.output, arc)
                theirs = delay(kit, kit_cell(pairing.kit), pairing.kit_output, arc)
                found.append(Point(corner, pairing, arc, mine, theirs))
    return found


def mean(values):
    values = list(values)
    if not values:
        raise LibCompareError("no figure to take the mean of")
    return sum(values) / len(values)


@dataclass(frozen=True)
class Summary:
    corner: str
    pairing: Pairing
    arcs: int
    own: float
    kit: float

    @property
    def ratio(self):
        return self.own / self.kit


def summaries(points):
    """The mean over the same arcs on both sides, for each pairing and corner, in the order of `points`."""
    grouped = {}
    for point in points:
        grouped.setdefault((point.corner, point.pairing), []).append(point)
    return [Summary(corner, pairing, len(items), mean(item.own for item in items), mean(item.kit for item in items))
            for (corner, pairing), items in grouped.items()]


@dataclass(frozen=True)
class Area:
    own: str
    own_area: float
    kit: tuple
    kit_area: float

    @property
    def ratio(self):
        return self.own_area / self.kit_area


def areas(own, kit):
    return [Area(short, own.area(own_cell(short)), rails, sum(kit.area(kit_cell(name)) for name in rails))
            for short, rails in RAILS.items()]


# OpenSTA

def tcl_word(text):
    text = str(text)
    if any(character in text for character in "{}\\\n\""):
        raise LibCompareError(f"{text} cannot be written as one Tcl word")
    return "{" + text + "}"


def run_sta(script, folder, root=".", limit=TIME_LIMIT):
    """Runs one OpenSTA script from `root`; an error, a warning or a critical message fails it."""
    return checks.run_sta(script, folder, root, LibCompareError, limit)


def sections(text, names):
    """The text after each marker line, in the order `names` gives, refusing a missing, repeated or unknown one."""
    return checks.sta_sections(text, names, LibCompareError)


def read_units(text):
    checks.sta_units(text, LibCompareError)


def read_links(text):
    checks.sta_links(text, LibCompareError)


LINK_CHECK = checks.STA_LINK_CHECK


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DCALC = {
    "library": re.compile(r"^Library: (\S+)$"),
    "cell": re.compile(r"^Cell: (\S+)$"),
    "sense": re.compile(r"^Arc sense: (\S+)$"),
    "type": re.compile(r"^Arc type: (\S+)$"),
    "edges": re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$"),
    "conditions": re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    "first": re.compile(rf"^-+ (\w+) = ({NUMBER})$"),
    "second": re.compile(rf"^\|\s+(\w+) = ({NUMBER})$"),
    "index": re.compile(rf"^\|(\s+{NUMBER})+$"),
    "rule": re.compile(r"^v\s+-+$"),
    "row": re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$"),
    "table": re.compile(rf"^Table value = {NUMBER}$"),
    "scale": re.compile(rf"^PVT scale factor = {NUMBER}$"),
    "delay": re.compile(rf"^Delay = ({NUMBER})$"),
    "slew": re.compile(rf"^Slew = ({NUMBER})$"),
    "waveform": re.compile(rf"^Driver waveform slew = {NUMBER}$"),
    "dots": re.compile(r"^\.+$"),
}
EDGE_MARKS = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class Timed:
    library: str
    cell: str
    sense: str
    pin: str
    pin_edge: str
    output: str
    edge: str
    slew: float
    load: float
    delay: float
    output_slew: float


def read_dcalc(text):
    """Every arc of a report_dcalc report, with the input slew and load of its delay lookup."""
    found = []
    head = {}
    current = None
    table = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        kind, match = next(((kind, pattern.match(stripped)) for kind, pattern in DCALC.items() if pattern.match(stripped)), (None, None))
        if kind is None:
            raise LibCompareError(f"report_dcalc line {number} is not understood: {stripped}")
        if kind in ("library", "cell", "sense", "type"):
            if current is not None:
                raise LibCompareError(f"report_dcalc line {number}: {stripped} inside an arc")
            head[kind] = match[1]
        elif kind == "edges":
            if current is not None:
                raise LibCompareError(f"report_dcalc line {number}: an arc opens before the last one closed")
            missing = [key for key in ("library", "cell", "sense") if key not in head]
            if missing:
                raise LibCompareError(f"report_dcalc line {number}: an arc without its {', '.join(missing)}")
            current = {"pin": match[1], "pin_edge": EDGE_MARKS[match[2]], "output": match[3], "edge": EDGE_MARKS[match[4]]}
        elif current is None:
            raise LibCompareError(f"report_dcalc line {number}: {stripped} outside an arc")
        elif kind == "first":
            table = {match[1]: float(match[2])}
        elif kind == "second":
            if table is None:
                raise LibCompareError(f"report_dcalc line {number}: a second variable without a first")
            table[match[1]] = float(match[2])
        elif kind == "delay":
            if "delay" in current or table is None:
                raise LibCompareError(f"report_dcalc line {number}: a delay without its table or given twice")
            if set(table) != {SLEW_VARIABLE, LOAD_VARIABLE}:
                raise LibCompareError(f"report_dcalc line {number}: the delay table's variables are {sorted(table)}")
            current.update(delay=float(match[1]), slew=table[SLEW_VARIABLE], load=table[LOAD_VARIABLE])
        elif kind == "slew":
            if "delay" not in current or "output_slew" in current:
                raise LibCompareError(f"report_dcalc line {number}: a slew before the delay or given twice")
            current["output_slew"] = float(match[1])
        elif kind == "dots":
            if "output_slew" not in current:
                raise LibCompareError(f"report_dcalc line {number}: an arc closes without its delay and slew")
            found.append(Timed(head["library"], head["cell"], head["sense"], **current))
            current = None
            table = None
    if current is not None:
        raise LibCompareError("the report_dcalc report ends inside an arc")
    if not found:
        raise LibCompareError("the report_dcalc report holds no arc")
    return found


POWER_HEADER = (
    re.compile(r"^Internal\s+Switching\s+Leakage\s+Total$"),
    re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"),
    re.compile(r"^-{20,}$"),
)
POWER_ROW = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")


@dataclass(frozen=True)
class Power:
    internal: float
    switching: float
    leakage: float
    total: float


def read_instance_power(text, instances):
    """The power of each instance of a report_power -instances report, in W, refusing any other line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < len(POWER_HEADER) or not all(pattern.match(line) for pattern, line in zip(POWER_HEADER, lines)):
        raise LibCompareError("the report_power report does not open with its column header")
    found = {}
    for line in lines[len(POWER_HEADER):]:
        match = POWER_ROW.match(line)
        if match is None:
            raise LibCompareError(f"report_power line not understood: {line}")
        name = match[5]
        if name in found:
            raise LibCompareError(f"report_power gives {name} twice")
        values = [float(match[index]) for index in range(1, 5)]
        if any(value < 0 or not math.isfinite(value) for value in values):
            raise LibCompareError(f"report_power gives {name} a power that is negative or not finite")
        if not math.isclose(sum(values[:3]), values[3], rel_tol=1e-4, abs_tol=1e-15):
            raise LibCompareError(f"report_power's parts of {name} do not add up to its total")
        found[name] = Power(*values)
    missing = [name for name in instances if name not in found]
    unasked = [name for name in found if name not in instances]
    if missing or unasked:
        raise LibCompareError(f"report_power leaves out {', '.join(missing) or 'none'} and adds {', '.join(unasked) or 'none'}")
    return found


# chains

def prefix(side, short):
    return f"{side}_{short}"


def stage_name(name, number):
    return f"{name}_stage_{number}"


def stage_net(name, output, number):
    return f"{name}_{output.lower()}_{number}"


def chain_module(chains, top="chains"):
    """Verilog of one module holding, for each (name, Stage), six equal stages, each output driving the next stage."""
    inputs, outputs, wires, lines = [], [], [], []
    for name, stage in chains:
        if len(stage.inputs) != len(stage.outputs):
            raise LibCompareError(f"{stage.cell}: {len(stage.outputs)} outputs cannot drive {len(stage.inputs)} inputs")
        driving = [f"{name}_{pin.lower()}" for pin in stage.inputs]
        inputs += driving
        for number in range(1, STAGES + 1):
            nets = [stage_net(name, output, number) for output in stage.outputs]
            (outputs if number == STAGES else wires).extend(nets)
            pins = [f".{pin}({net})" for pin, net in zip(stage.inputs, driving)]
            pins += [f".{pin}(1'b{level})" for pin, level in stage.held]
            pins += [f".{output}({net})" for output, net in zip(stage.outputs, nets)]
            lines.append(f"  {stage.cell} {stage_name(name, number)} ({', '.join(pins)});")
            driving = nets
    text = [f"// chains of {STAGES} equal stages for the Liberty comparison, written by {PROGRAM}", "",
            f"module {top} ({', '.join(inputs + outputs)});"]
    text += [f"  input {net};" for net in inputs]
    text += [f"  output {net};" for net in outputs]
    text += [f"  wire {net};" for net in wires]
    text += lines + ["endmodule", ""]
    return "\n".join(text)


def chain_pins(chains):
    """The pins of every stage that the chain drives or that drive it, whose toggle rate is set."""
    found = []
    for name, stage in chains:
        for number in range(1, STAGES + 1):
            found += [f"{stage_name(name, number)}/{pin}" for pin in stage.inputs + stage.outputs]
    return found


def chain_nets(chains):
    return [stage_net(name, output, number) for name, stage in chains for number in range(1, STAGES) for output in stage.outputs]


def chain_script(chains, libraries, netlist, top="chains"):
    measured = [(name, stage, output) for name, stage in chains for output in stage.outputs]
    lines = [f"# chains for the Liberty comparison, written by {PROGRAM}"]
    lines += [f"read_liberty {tcl_word(path)}" for path in libraries]
    lines += [
        "set_cmd_units -time ns -capacitance pF",
        f'puts "{MARKER}units"',
        "report_units",
        f"read_verilog {tcl_word(netlist)}",
        f"link_design {top}",
        f'puts "{MARKER}links"',
        LINK_CHECK,
        f"set_input_transition {SLEW} [all_inputs]",
        f"set_load {WIRE} [get_nets {{{' '.join(chain_nets(chains))}}}]",
        f"set_load {WIRE} [all_outputs]",
        f"set_power_activity -input -density {DENSITY} -duty 0.5",
        f"set_power_activity -pins [get_pins {{{' '.join(chain_pins(chains))}}}] -density {DENSITY} -duty 0.5",
    ]
    for name, stage, output in measured:
        instance = stage_name(name, MEASURED)
        lines += [f'puts "{MARKER}dcalc {name} {output}"',
                  f"report_dcalc -from {instance}/{stage.inputs[0]} -to {instance}/{output} -max -digits 6"]
    instances = " ".join(stage_name(name, MEASURED) for name, _ in chains)
    lines += [f'puts "{MARKER}power"', f"report_power -instances [get_cells {{{instances}}}] -digits 6", f'puts "{MARKER}end"', ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Link:
    delay: float
    slew: float
    load: float


@dataclass(frozen=True)
class Chain:
    corner: str
    name: str
    cell: str
    links: dict
    power: Power

    def delay(self, output):
        return mean(self.links[output, edge].delay for edge in EDGES)

    def energy(self):
        """Internal and switching energy of one rise and one fall of every output, in J."""
        return 2 * (self.power.internal + self.power.switching) / (DENSITY * 1e9)


def expected_edges(library, stage, output):
    """The input edge of the first driven pin that makes each edge of `output` at the stage's held state."""
    held = {pin: level for pin, level in stage.held if not (pin.endswith("_N") and pin[:-2] in dict(stage.held))}
    sense = sense_of(library, stage.cell, output, stage.inputs[0], tuple(held.items()))
    if not sense:
        raise LibCompareError(f"{stage.cell} {output} does not follow {stage.inputs[0]} at {held}")
    return {edge: edge if sense > 0 else EDGES[1 - EDGES.index(edge)] for edge in EDGES}


def pick(arcs, stage, output, pin_edge, edge, where):
    chosen = [arc for arc in arcs if arc.cell == stage.cell and arc.pin == stage.inputs[0] and arc.output == output
              and arc.pin_edge == pin_edge and arc.edge == edge]
    if len(chosen) != 1:
        raise LibCompareError(f"{where}: {len(chosen)} arcs of {stage.inputs[0]} {pin_edge} to {output} {edge} in report_dcalc")
    return chosen[0]


def read_chains(text, corner, chains, cells):
    """The fourth stage's arcs and power of every chain, from one sta run; `cells` maps a Liberty cell to its Library."""
    measured = [(name, stage, output) for name, stage in chains for output in stage.outputs]
    names = ["units", "links"] + [f"dcalc {name} {output}" for name, _, output in measured] + ["power", "end"]
    parts = sections(text, names)
    read_units(parts["units"])
    read_links(parts["links"])
    if parts["end"].strip():
        raise LibCompareError(f"the sta output goes on after its last section: {parts['end'].strip().splitlines()[0]}")
    power = read_instance_power(parts["power"], [stage_name(name, MEASURED) for name, _ in chains])
    links = {}
    for name, stage, output in measured:
        arcs = read_dcalc(parts[f"dcalc {name} {output}"])
        for edge, pin_edge in expected_edges(cells[stage.cell], stage, output).items():
            arc = pick(arcs, stage, output, pin_edge, edge, f"{corner} {name}")
            links[name, output, edge] = Link(arc.delay, arc.slew, arc.load)
    return [Chain(corner, name, stage.cell, {(output, edge): links[name, output, edge] for output in stage.outputs for edge in EDGES},
                  power[stage_name(name, MEASURED)]) for name, stage in chains]


def all_chains():
    return [(prefix("own", short), stage) for short, stage in OWN_STAGES.items()] + \
           [(prefix("kit", short), stage) for short, stage in KIT_STAGES.items()]


def run_chains(corner, own_path, kit_path, folder, root=".", chains=None):
    """Both libraries' chains at one corner in one sta process."""
    chains = chains or all_chains()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    own = Library(own_path, root)
    kit = Library(kit_path, root)
    netlist = folder / "chains.v"
    netlist.write_text(chain_module(chains))
    script = chain_script(chains, [(Path(root) / kit_path).resolve(), (Path(root) / own_path).resolve()], netlist.resolve())
    text = run_sta(script, folder, root)
    cells = {stage.cell: own if stage.cell.startswith(OWN) else kit for _, stage in chains}
    return read_chains(text, corner, chains, cells)


@dataclass(frozen=True)
class ChainPair:
    corner: str
    pairing: Pairing
    own: float
    kit: float

    @property
    def ratio(self):
        return self.own / self.kit


@dataclass(frozen=True)
class ChainEnergy:
    corner: str
    own: str
    own_energy: float
    kit: tuple
    kit_energy: float

    @property
    def ratio(self):
        return self.own_energy / self.kit_energy


def chain_comparison(chains, pairings=COMPARED):
    """Delay of each compared output against its kit rail, and energy of each cell against its kit cells' sum."""
    if not chains:
        raise LibCompareError("no chain to compare")
    by_name = {(chain.corner, chain.name): chain for chain in chains}
    corners = list(dict.fromkeys(chain.corner for chain in chains))

    def get(corner, name):
        if (corner, name) not in by_name:
            raise LibCompareError(f"no chain {name} at {corner}")
        return by_name[corner, name]

    delays, energies = [], []
    for corner in corners:
        for pairing in pairings:
            mine = get(corner, prefix("own", pairing.own)).delay(pairing.output)
            theirs = get(corner, prefix("kit", pairing.kit)).delay(pairing.kit_output)
            delays.append(ChainPair(corner, pairing, mine, theirs))
        for short in dict.fromkeys(pairing.own for pairing in pairings):
            rails = RAILS[short]
            energies.append(ChainEnergy(corner, short, get(corner, prefix("own", short)).energy(), rails,
                                        sum(get(corner, prefix("kit", name)).energy() for name in rails)))
    return delays, energies


# the bias of the kit's tables against ngspice on the kit's netlists

@dataclass(frozen=True)
class Bias:
    cell: str
    arc: str
    corner: str
    table: float
    ngspice: float

    @property
    def ratio(self):
        return self.table / self.ngspice


def kit_points(kits, pairings=COMPARED):
    """The kit's table at the datasheet point for every compared arc, as {(kit cell, arc label, corner): ns}."""
    found = {}
    for corner, kit in kits.items():
        for pairing in pairings:
            name = kit_cell(pairing.kit)
            for arc in arcs_of(kit, name, pairing.kit_output):
                found[pairing.kit, arc.label(), corner] = delay(kit, name, pairing.kit_output, arc)
    return found


def bias(ngspice, kits, pairings=COMPARED):
    """The kit's table beside ngspice's figure, for each (kit cell, arc label, corner) of `ngspice`, in ns.

    `ngspice` is the same-bench comparison's figure of each arc, keyed by the
    kit cell's short name (xor2_1), the arc's label (Arc.label, such as
    'A to X rise, B=0') and the corner. Every key must name a compared arc,
    every compared kit cell must have a figure at every corner of `kits`, and
    every figure must be a positive number.
    """
    tables = kit_points(kits, pairings)
    unknown = [key for key in ngspice if key not in tables]
    if unknown:
        raise LibCompareError(f"ngspice gives {len(unknown)} figures of no compared arc, among them {unknown[0]}")
    for cell, corner in product(dict.fromkeys(pairing.kit for pairing in pairings), kits):
        if not any(key[0] == cell and key[2] == corner for key in ngspice):
            raise LibCompareError(f"ngspice gives no figure of {cell} at {corner}")
    rows = []
    for key in tables:
        if key not in ngspice:
            continue
        value = ngspice[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LibCompareError(f"ngspice's figure of {key} is {value!r}, not a positive number")
        rows.append(Bias(key[0], key[1], key[2], tables[key], float(value)))
    return rows


def bias_summaries(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault((row.cell, row.corner), []).append(row)
    return [(cell, corner, len(items), mean(item.table for item in items) / mean(item.ngspice for item in items))
            for (cell, corner), items in grouped.items()]


# reStructuredText

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(text, width=79, break_long_words=False, break_on_hyphens=False)


def section(parts):
    """Parts joined by lines, each line of prose wrapped, and a blank line after the last."""
    return "\n".join(part if "\n" in part else paragraph(part) for part in parts) + "\n"


def heading(title, mark="-"):
    return f"{title}\n{mark * len(title)}"


def ps(value):
    return f"{value * 1000:.1f}"


def fj(value):
    return f"{value * 1e15:.1f}"


def ratio(value):
    return f"{value:.2f}"


def held(arc):
    return ", ".join(f"{pin}={level}" for pin, level in arc.side) or "none"


def datasheet_section(points, area_rows, run, libraries):
    """Delays of both libraries' tables at the datasheet point and the cells' areas."""
    named = ", ".join(f"{corner} ``{own}`` and ``{kit}``" for corner, (own, kit) in libraries.items())
    parts = [
        heading("Liberty tables at the datasheet point"),
        "",
        f"Each compared output's delay is read from both libraries' tables at an input slew of {SLEW:g} ns and a load "
        f"of {LOAD * 1000:g} fF, interpolated bilinearly between the four nearest table points. An etchloop output is "
        "compared with the kit cell that makes the same rail, as the mean over the same arcs on both sides, and an arc "
        "is an input, the state of the other inputs in which the output follows it, and the output's edge. The "
        f"libraries are {named}. The figures were made by {run.cite()}.",
        "",
        list_table(["Corner", "etchloop output", "Kit output", "Arcs", "etchloop (ps)", "Kit (ps)", "Ratio"],
                   [[item.corner, f"{item.pairing.own} {item.pairing.output}", f"{item.pairing.kit} {item.pairing.kit_output}",
                     item.arcs, ps(item.own), ps(item.kit), ratio(item.ratio)] for item in summaries(points)]),
        "",
        f"The arcs one by one, made by {run.cite()}:",
        "",
        list_table(["Corner", "etchloop output", "Kit output", "Input", "Other inputs", "Output edge", "etchloop (ps)", "Kit (ps)", "Ratio"],
                   [[point.corner, f"{point.pairing.own} {point.pairing.output}", f"{point.pairing.kit} {point.pairing.kit_output}",
                     point.arc.pin, held(point.arc), point.arc.edge, ps(point.own), ps(point.kit), ratio(point.ratio)] for point in points]),
        "",
        "Area is compared with the sum of the kit cells that make both rails. The tie cell and conb_1 have no timing "
        f"arcs, so area is their only figure here. The areas were read by {run.cite()}.",
        "",
        list_table(["etchloop cell", "Area (um2)", "Kit cells", "Area (um2)", "Ratio"],
                   [[row.own, f"{row.own_area:.3f}", " and ".join(row.kit), f"{row.kit_area:.3f}", ratio(row.ratio)] for row in area_rows]),
        "",
    ]
    return section(parts)


def listing(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def input_energy(kit, cells):
    """The kit cells among `cells` whose tables give an internal energy on an input pin."""
    return [short for short in cells
            if any(pin.get_groups("internal_power") for pin in kit.cell(kit_cell(short)).get_groups("pin")
                   if text_of(pin.get("direction")) == "input")]


def chain_section(delays, energies, run, libraries, inputs=None):
    """Delays and energies of the chains; `inputs` maps a corner to the kit cells whose input pins carry energy."""
    named = ", ".join(f"{corner} ``{own}`` and ``{kit}``" for corner, (own, kit) in libraries.items())
    energy_note = "".join(f" At {corner} the kit's tables give an energy on the input pins of {listing(cells)}, which "
                   "the kit's figures there include." for corner, cells in (inputs or {}).items() if cells)
    parts = [
        heading("Liberty chains in OpenSTA"),
        "",
        f"OpenSTA times a generated netlist of {STAGES} equal stages of each cell, in which every stage drives the next "
        f"one's inputs and {WIRE * 1000:g} fF of wire on each net, with the chain's inputs at {SLEW:g} ns and the other "
        f"inputs held (B at 1 for the AND and NAND cells, B at 0 for the XOR and XNOR cells). The delay is that of the "
        f"fourth stage from its true input A in ``report_dcalc``, the mean of its rising and falling output. The energy is the fourth "
        f"stage's internal and switching power from ``report_power``, with every chain pin toggling "
        f"{DENSITY:g} times a ns, over one rise and one fall of each output, leakage left out. An etchloop output's "
        "delay is compared with the kit cell that makes that rail, and a cell's energy with the sum of the kit cells "
        f"that make both rails. The libraries are {named}. Each output of a DCVSL cell holds half of an event's "
        f"internal energy in its tables, so a power tool that adds both outputs counts the event once.{energy_note} "
        f"The figures were made by {run.cite()}.",
        "",
        list_table(["Corner", "etchloop output", "Kit output", "etchloop (ps)", "Kit (ps)", "Ratio"],
                   [[item.corner, f"{item.pairing.own} {item.pairing.output}", f"{item.pairing.kit} {item.pairing.kit_output}",
                     ps(item.own), ps(item.kit), ratio(item.ratio)] for item in delays]),
        "",
        list_table(["Corner", "etchloop cell", "Kit cells", "etchloop (fJ)", "Kit (fJ)", "Ratio"],
                   [[item.corner, item.own, " and ".join(item.kit), fj(item.own_energy), fj(item.kit_energy), ratio(item.ratio)]
                    for item in energies]),
        "",
    ]
    return section(parts)


def bias_section(rows, run, ngspice_run):
    parts = [
        heading("Bias of the kit's tables"),
        "",
        f"The kit's own characterisation used other tools and its own extraction, so its tables differ from the "
        "project's ngspice by an amount that varies from cell to cell. For each compared kit cell and corner, the "
        f"kit's table at {SLEW:g} ns and {LOAD * 1000:g} fF stands beside the project's ngspice on the kit's published "
        f"netlist at the same point. The tables were read by {run.cite()}, and the ngspice figures were made by "
        f"{ngspice_run.cite()}. A ratio above 1 means that the kit's table is slower than ngspice.",
        "",
        list_table(["Kit cell", "Corner", "Arcs", "Table over ngspice"],
                   [[cell, corner, count, ratio(value)] for cell, corner, count, value in bias_summaries(rows)]),
        "",
        list_table(["Kit cell", "Arc", "Corner", "Table (ps)", "ngspice (ps)", "Ratio"],
                   [[row.cell, row.arc, row.corner, ps(row.table), ps(row.ngspice), ratio(row.ratio)] for row in rows]),
        "",
    ]
    return section(parts)


# command line

def commit_of(root):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--corners", default=",".join(LIBRARIES))
    parser.add_argument("--out", type=Path, default=Path("build/libcompare"))
    parser.add_argument("--command", default=PROGRAM, help="the command line that the report names")
    parser.add_argument("--commit", help="the commit that the report names, by default git describe of the root")
    args = parser.parse_args(argv)
    started = time.monotonic()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in LIBRARIES]
    if unknown:
        parser.error(f"no libraries of the corner {', '.join(unknown)}")
    run = Run(args.command, args.commit or commit_of(args.root))
    chosen = {corner: LIBRARIES[corner] for corner in corners}
    out = args.root / args.out
    try:
        libraries = {corner: (Library(own, args.root), Library(kit, args.root)) for corner, (own, kit) in chosen.items()}
        points = datasheet(libraries)
        area_rows = areas(*libraries[corners[0]])
        chains = []
        for corner, (own, kit) in chosen.items():
            chains += run_chains(corner, own, kit, out / corner, args.root)
        delays, energies = chain_comparison(chains)
    except LibCompareError as error:
        print(f"Liberty comparison: FAIL, {error}")
        return 1
    for item in summaries(points):
        print(f"datasheet {item.corner} {item.pairing.label()}: {ps(item.own)} ps against {ps(item.kit)} ps over {item.arcs} arcs, ratio {ratio(item.ratio)}")
    for row in area_rows:
        print(f"area {row.own}: {row.own_area:.3f} um2 against {row.kit_area:.3f} um2 of {' and '.join(row.kit)}, ratio {ratio(row.ratio)}")
    for item in delays:
        print(f"chain {item.corner} {item.pairing.label()}: {ps(item.own)} ps against {ps(item.kit)} ps, ratio {ratio(item.ratio)}")
    for corner, (_, kit) in libraries.items():
        print(f"kit cells with input pin energy at {corner}: {', '.join(input_energy(kit, KIT_STAGES)) or 'none'}")
    for item in energies:
        print(f"chain {item.corner} {item.own} energy: {fj(item.own_energy)} fJ against {fj(item.kit_energy)} fJ of {' and '.join(item.kit)}, ratio {ratio(item.ratio)}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.rst").write_text(datasheet_section(points, area_rows, run, chosen))
    inputs = {corner: input_energy(kit, KIT_STAGES) for corner, (_, kit) in libraries.items()}
    (out / "chains.rst").write_text(chain_section(delays, energies, run, chosen, inputs))
    print(f"Liberty comparison: ok, sections in {args.out}, in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
