import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from etchloop import spice
from etchloop.cells import cell_modules
from etchloop.checks.ratio import BenchError, evaluate, subcircuits

GENERATOR = "etchloop.characterise"
LIBRARY = "etchloop_hv"
CELLS = [
    "etchloop_hv__inv_1",
    "etchloop_hv__dand2_1",
    "etchloop_hv__dxor2_1",
    "etchloop_hv__tie_1",
    "etchloop_hv__tap_1",
    "etchloop_hv__fill_1",
    "etchloop_hv__fill_2",
    "etchloop_hv__fill_4",
    "etchloop_hv__fill_8",
]

# input slews from 20% to 80% in ns and output loads in pF, the same for
# every table; the Characterisation document gives the reasons for each point
SLEWS = (0.01, 0.05, 0.15, 0.4, 0.9, 1.8, 3.75)
LOADS = (0.0005, 0.002, 0.006, 0.016, 0.04, 0.1, 0.25)
MAX_TRANSITION = SLEWS[-1]

# thresholds as parts of VDD; a straight ramp crosses 20% to 80% in 0.6 of its length
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW
WAVEFORM_POINTS = (0.0, SLEW_LOW, DELAY_THRESHOLD, SLEW_HIGH, 1.0)

# Transient timing in ns. Each copy starts from its operating point, and its
# input switches once, at START, with a ramp that SETTLE follows, so a
# transient lasts one window, the ramp and SETTLE, after START. The charge of
# the edge is counted from QUIET before the ramp to QUIET before the end, so
# that no bound of the count lies on a ramp, and there every output must be
# within SETTLED of VDD of its rail.
START = 1.0
QUIET = 0.5
SETTLE = 25.0
SETTLED = 0.02

# Time steps in ns. The light loads switch during the input ramp or just
# after it and need steps of FINE_STEP, or of the slew over PACE_SHARE where
# the ramp is slow. The heavy loads switch slowly and settle long after, where
# COARSE_STEP serves. ngspice has one step limit a run, so sources of 0 V with
# corners, which it takes as breakpoints, set the steps in between.
FINE_STEP = 0.01
PACE_SHARE = 100
LEAD = 0.5
GROWTH = 1.08
COARSE_STEP = 0.2
# ngspice ignored an alter line of 8,000 characters without a word, where one
# of 4,000 took effect, so the corners are spread over several sources
PACERS = 8
PACER_CORNERS = 200

SUPPLY = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
EVENTS = ("rise", "fall")
# pin capacitance is read at one slew, from the first output's two copies with
# the first load, one for each edge of the input
CAPACITANCE_SLEW = len(SLEWS) // 2
# the copy whose supply gives the leakage, and whose outputs the tie's pulls load
HELD = "g0fk0"
# the current drawn from a tie output to find its output resistance, in A
TIE_PULL = 10e-6
# ngspice's default gmin of 1e-12 S across every junction puts about 10 pW on
# inv_1, whose devices leak about 0.04 pW; sign-off's [spice] options carry the
# same value
GMIN = 1e-15

LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts, hundredths = divmod(round(self.vdd * 100), 100)
        return f"{LIBRARY}__{self.name}_{round(self.temp):03d}C_{volts}v{hundredths:02d}"


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    pairs: tuple
    functions: dict
    area: float

    @property
    def logic(self):
        return bool(self.inputs)

    def levels(self, pair_levels):
        """Every input pin's level, from one level for each pair's true input."""
        levels = {}
        for (true, complement), level in zip(self.pairs, pair_levels):
            levels[true] = level
            if complement:
                levels[complement] = 1 - level
        return levels

    def value(self, output, pair_levels):
        function = self.functions[output]
        if function in ("0", "1"):
            return int(function)
        return evaluate(function, self.levels(pair_levels))


@dataclass(frozen=True)
class Case:
    """One pair of a cell that switches, with the other pairs held at one legal state."""

    pair: int
    side: tuple

    def pair_levels(self, level):
        return tuple(level if index == self.pair else self.side[index] for index in range(len(self.side)))

    def label(self, cell):
        words = [cell.pairs[self.pair][0].lower()]
        words += [f"{cell.pairs[index][0].lower()}{level}" for index, level in enumerate(self.side) if index != self.pair]
        return "_".join(words)


@dataclass
class Point:
    delay: float
    slew: float
    energy: float


@dataclass
class Arc:
    output: str
    related: str
    sense: int
    when: str | None
    rise: list
    fall: list


# corners and the kit's model sections

def read_corners(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the corner list {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path} cannot be read: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: the corner {entry} needs a name, process, vdd and temp") from None
    if not found:
        raise CharacteriseError(f"{path} lists no corner")
    return found


def header(corner, models=None):
    lines = [f"* section {corner.section} of the combined models"]
    try:
        lines += spice.section_lines(corner.section, models)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    lines += [".option seed=1", f".option gmin={GMIN:g}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


# cells and their cases

def describe(name, lef):
    modules = cell_modules()
    if name not in modules:
        raise CharacteriseError(f"{name} is not a cell of etchloop.cells")
    module = modules[name]
    lef = Path(lef)
    size = LEF_SIZE.search(lef.read_text()) if lef.is_file() else None
    if size is None:
        raise CharacteriseError(f"the LEF {lef} of {name} is missing or has no SIZE")
    pairs = getattr(module, "PAIRS", None) or [(pin, None) for pin in module.INPUTS]
    return Cell(
        name,
        tuple(module.INPUTS),
        tuple(module.OUTPUTS),
        tuple(tuple(pair) for pair in pairs),
        dict(module.FUNCTIONS),
        round(float(size[1]) * float(size[2]), 6),
    )


def sense(cell, output, case):
    """+1 where the output follows the case's true input, -1 where it opposes it, 0 where it holds."""
    low, high = (cell.value(output, case.pair_levels(level)) for level in (0, 1))
    return 0 if low == high else (1 if high else -1)


def cases(cell):
    """Every pair at every legal state of the other pairs in which some output switches."""
    found = []
    for pair in range(len(cell.pairs)):
        others = [index for index in range(len(cell.pairs)) if index != pair]
        for levels in product((0, 1), repeat=len(others)):
            side = [0] * len(cell.pairs)
            for index, level in zip(others, levels):
                side[index] = level
            case = Case(pair, tuple(side))
            if any(sense(cell, output, case) for output in cell.outputs):
                found.append(case)
    return found


def states(cell):
    """Every legal input state, as the levels of the pairs' true inputs."""
    return list(product((1, 0), repeat=len(cell.pairs)))


def state_name(cell, state):
    return "_".join(f"{true.lower()}{level}" for (true, _), level in zip(cell.pairs, state)) or "rest"


def ports_of(netlist, name):
    try:
        found = subcircuits(netlist.read_text())
    except BenchError as error:
        raise CharacteriseError(f"{netlist}: {error}") from None
    if name not in found:
        raise CharacteriseError(f"{netlist} has no .subckt {name}")
    return found[name].ports


# the deck

def g(value):
    return f"{value:.6g}"


def window(slew):
    ramp = slew / RAMP_SHARE
    return ramp, ramp + SETTLE


def pulse(start, end, ramp, width):
    """One ramp from `start` to `end` at START, held past the end of the window."""
    return f"[ {g(start)} {g(end)} {g(START)}n {g(ramp)}n {g(ramp)}n {g(width)}n {g(4 * width)}n ]"


def pace(slew):
    """Times of the pacing corners of one transient, in ns.

    From the start of the ramp to LEAD after its end the corners stand one
    fine step apart, and from there each gap is GROWTH times the one before
    until it reaches COARSE_STEP.
    """
    ramp = slew / RAMP_SHARE
    fine = max(FINE_STEP, slew / PACE_SHARE)
    times = []
    time, step = START, fine
    while time < START + ramp + LEAD:
        times.append(time)
        time += fine
    while step < COARSE_STEP:
        times.append(time)
        time += step
        step *= GROWTH
    if len(times) > PACERS * PACER_CORNERS:
        raise CharacteriseError(f"a slew of {slew} ns needs {len(times)} pacing corners, more than {PACERS * PACER_CORNERS}")
    return times


def copy_of(group, edge, load):
    """The copy in which output `group` makes `edge` into load `load`."""
    return f"g{group}{edge[0]}k{load}"


def drive_of(group, edge):
    """The input sources of the copies in which output `group` makes `edge`."""
    return f"d{group}{edge[0]}"


@dataclass
class Copy:
    name: str
    group: int
    output: str | None
    edge: str | None
    load: int
    loads: dict

    @property
    def drive(self):
        return drive_of(self.group, self.edge)


def copies(cell, partner=None):
    """Each copy of a cell in the deck, with the load of each of its loaded outputs in pF.

    A copy whose output rises carries every other output at its load in
    `partner`, and one whose output falls leaves the others free, the slowest
    case of each edge.
    """
    if not cell.logic:
        return [Copy(HELD, 0, None, None, 0, {})]
    found = []
    for group, output in enumerate(cell.outputs):
        for edge in EVENTS:
            for load, capacitance in enumerate(LOADS):
                loads = {output: capacitance}
                if edge == "rise" and partner:
                    loads.update({other: partner[other] for other in cell.outputs if other != output})
                found.append(Copy(copy_of(group, edge, load), group, output, edge, load, loads))
    return found


def metered(cell):
    """The copies that carry a current meter on each input pin."""
    return [copy_of(0, edge, 0) for edge in EVENTS] if cell.logic else []


def deck(cell, corner, netlist, models=None, partner=None, indices=None):
    """The ngspice deck of one cell at one corner, and the names of the figures it prints.

    `partner` gives the load of each output while another output of the copy
    rises. `indices` are the slews to simulate, all of them by default. A deck
    of some slews only holds no operating point.
    """
    ports = ports_of(netlist, cell.name)
    missing = [pin for pin in cell.inputs + cell.outputs + SUPPLY + GROUND if pin not in ports]
    if missing:
        raise CharacteriseError(f"{cell.name} in {netlist} lacks the ports {', '.join(missing)}")
    if partner is not None:
        unknown = [output for output in cell.outputs if not partner.get(output, 0) > 0]
        if unknown:
            raise CharacteriseError(f"{cell.name}: no partner load for {', '.join(unknown)}")
    lines = [header(corner, models), f'.include "{netlist.resolve()}"']
    made = copies(cell, partner)
    meters = metered(cell)

    # sources, one set for each output and edge
    for drive in sorted({copy.drive for copy in made if copy.output}):
        for pin in cell.inputs:
            lines.append(f"v{drive}_{pin.lower()} {drive}_{pin.lower()} 0 pulse(0 0 0 1n 1n 1n 1u)")
    if cell.logic:
        for pacer in range(PACERS):
            lines += [f"vpace{pacer} pace{pacer} 0 pwl(0 0 1n 0)", f"rpace{pacer} pace{pacer} 0 1k"]

    # copies, each on a supply of its own
    for copy in made:
        nets = {pin: f"{copy.drive}_{pin.lower()}" for pin in cell.inputs}
        if copy.name in meters:
            for pin in cell.inputs:
                nets[pin] = f"{copy.name}_{pin.lower()}"
                lines.append(f"vmeter_{copy.name}_{pin.lower()} {copy.drive}_{pin.lower()} {copy.name}_{pin.lower()} 0")
        nets.update({pin: f"supply_{copy.name}" for pin in SUPPLY})
        nets.update({pin: "0" for pin in GROUND})
        lines.append(f"vsupply_{copy.name} supply_{copy.name} 0 {g(corner.vdd)}")
        lines.append(f"x{copy.name} {' '.join(nets.get(port, f'{copy.name}_{port.lower()}') for port in ports)} {cell.name}")
        for output, capacitance in copy.loads.items():
            if capacitance > 0:
                lines.append(f"c{copy.name}_{output.lower()} {copy.name}_{output.lower()} 0 {g(capacitance)}p")

    # each tie output can be pulled toward the other rail
    tie = not cell.logic
    if tie:
        for pin in cell.outputs:
            node = f"{HELD}_{pin.lower()}"
            toward = f"{node} 0" if cell.functions[pin] == "1" else f"supply_{HELD} {node}"
            lines.append(f"ipull_{pin.lower()} {toward} 0")

    control, names = [], []
    if cell.logic:
        for case in cases(cell):
            for index in indices if indices is not None else range(len(SLEWS)):
                block, more = transient(cell, case, index, SLEWS[index], corner.vdd, partner)
                control.append(block)
                names += more
    if indices is None:
        block, more = leakage(cell, corner.vdd)
        control.append(block)
        names += more
        if tie:
            block, more = resistance(cell)
            control.append(block)
            names += more
    return spice.deck("\n".join(lines), *control, title=f"{GENERATOR}: {cell.name} at {corner.name}"), names


def measure(names, name, text):
    names.append(name)
    return f"meas tran {name} {text}"


def opposite(event):
    return "fall" if event == "rise" else "rise"


def event_of(cell, output, case, edge):
    """The edge of the case's true input that makes `output` make `edge`; `edge` where the output holds."""
    return edge if sense(cell, output, case) >= 0 else opposite(edge)


def stem(cell, case, index, output, load, edge):
    return f"{case.label(cell)}_s{index}_{output.lower()}_k{load}_{edge}"


def transient(cell, case, index, slew, vdd, partner=None):
    """One transient in which the case's pair switches once in each copy, with ramps of one slew.

    The pair of a copy rises or falls as the copy's output edge needs, so a
    copy whose output rises and one whose output falls run side by side.
    """
    ramp, width = window(slew)
    lines, names = [], []
    true, complement = cell.pairs[case.pair]

    # sources
    for group, output in enumerate(cell.outputs):
        for edge in EVENTS:
            drive = drive_of(group, edge)
            event = event_of(cell, output, case, edge)
            for position, (pin, other) in enumerate(cell.pairs):
                if position == case.pair:
                    start, end = (0.0, vdd) if event == "rise" else (vdd, 0.0)
                else:
                    start = end = vdd * case.side[position]
                lines.append(f"alter @v{drive}_{pin.lower()}[pulse] = {pulse(start, end, ramp, width)}")
                if other:
                    lines.append(f"alter @v{drive}_{other.lower()}[pulse] = {pulse(vdd - start, vdd - end, ramp, width)}")
    stop = START + width
    times = pace(slew)
    for pacer in range(PACERS):
        chunk = times[pacer * PACER_CORNERS:(pacer + 1) * PACER_CORNERS] or [stop]
        lines.append(f"alter @vpace{pacer}[pwl] = [ 0 0 " + " ".join(f"{g(time)}n 0" for time in chunk) + " ]")

    # run
    lines.append(f"tran {g(FINE_STEP)}n {g(stop)}n 0 {g(COARSE_STEP)}n")
    lines += ["let points = length(time)", f"echo {case.label(cell)}_s{index}_points = $&points"]
    names.append(f"{case.label(cell)}_s{index}_points")

    # delays, slews and charges of every switching output and load
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    begin, end = START - QUIET, stop - QUIET
    for copy in copies(cell, partner):
        if not sense(cell, copy.output, case):
            continue
        event = event_of(cell, copy.output, case, copy.edge)
        node = f"v({copy.name}_{copy.output.lower()})"
        name = stem(cell, case, index, copy.output, copy.load, copy.edge)
        first, second = (low, high) if copy.edge == "rise" else (high, low)
        lines += [
            measure(names, f"{name}_delay", f"trig v({copy.drive}_{true.lower()}) val={g(half)} {event}=1 targ {node} val={g(half)} {copy.edge}=1"),
            measure(names, f"{name}_slew", f"trig {node} val={g(first)} {copy.edge}=1 targ {node} val={g(second)} {copy.edge}=1"),
            measure(names, f"{name}_charge", f"integ i(vsupply_{copy.name}) from={g(begin)}n to={g(end)}n"),
            measure(names, f"{name}_rest", f"find i(vsupply_{copy.name}) at={g(end)}n"),
        ]
        for output in copy.loads:
            label = "" if output == copy.output else f"_{output.lower()}"
            lines += [
                measure(names, f"{name}{label}_begin", f"find v({copy.name}_{output.lower()}) at={g(begin)}n"),
                measure(names, f"{name}{label}_end", f"find v({copy.name}_{output.lower()}) at={g(end)}n"),
            ]

    # charge into the pair's pins, for their capacitance
    if index == CAPACITANCE_SLEW:
        for copy in copies(cell, partner):
            if copy.name not in metered(cell):
                continue
            event = event_of(cell, copy.output, case, copy.edge)
            for pin in filter(None, (true, complement)):
                name = f"{case.label(cell)}_{pin.lower()}_{event}_charge"
                lines.append(measure(names, name, f"integ i(vmeter_{copy.name}_{pin.lower()}) from={g(begin)}n to={g(end)}n"))

    lines.append("destroy all")
    return "\n".join(lines), names


def leakage(cell, vdd):
    """An operating point in every legal input state, with the supply current and the outputs."""
    lines, names = [], []
    drives = sorted({copy.drive for copy in copies(cell) if copy.output})
    for state in states(cell):
        levels = cell.levels(state)
        for drive in drives:
            for pin in cell.inputs:
                level = vdd * levels[pin]
                lines.append(f"alter @v{drive}_{pin.lower()}[pulse] = [ {g(level)} {g(level)} 0 1n 1n 1n 1u ]")
        name = f"leakage_{state_name(cell, state)}"
        lines += ["op", f"let {name} = i(vsupply_{HELD})", f"print {name}"]
        names.append(name)
        for output in cell.outputs:
            level = f"{name}_{output.lower()}"
            lines += [f"let {level} = v({HELD}_{output.lower()})", f"print {level}"]
            names.append(level)
        lines.append("destroy all")
    return "\n".join(lines), names


def resistance(cell):
    """Each tie output with no pull and with TIE_PULL drawn toward the other rail."""
    lines, names = [], []
    for pull in (0.0, TIE_PULL):
        for pin in cell.outputs:
            lines.append(f"alter ipull_{pin.lower()} dc = {g(pull)}")
        lines.append("op")
        for pin in cell.outputs:
            name = f"{pin.lower()}_{'pulled' if pull else 'free'}"
            lines += [f"let {name} = v({HELD}_{pin.lower()})", f"print {name}"]
            names.append(name)
        lines.append("destroy all")
    return "\n".join(lines), names


# reading the run

def read_figures(text, names):
    """The figures of a run by name; a garbled, missing or unasked figure fails."""
    try:
        found = spice.figures(text)
    except ValueError as error:
        raise CharacteriseError(f"ngspice printed a garbled figure: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise CharacteriseError(f"ngspice printed no value for {len(missing)} of {len(names)} measurements: {shown}")
    unasked = sorted(set(found) - set(names))
    if unasked:
        raise CharacteriseError(f"ngspice printed figures that the deck does not ask for: {', '.join(unasked[:5])}")
    return found


def check_paced(cell, figures, indices=None):
    # a pacing line that ngspice dropped leaves fewer time points than corners
    for case in cases(cell):
        for index in indices if indices is not None else range(len(SLEWS)):
            needed = len(pace(SLEWS[index]))
            points = figures[f"{case.label(cell)}_s{index}_points"]
            if points < needed:
                raise CharacteriseError(f"{cell.name}: the transient {case.label(cell)}_s{index} has {points:g} time points, fewer than its {needed} pacing corners")


def results(cell, corner, figures, partner=None, indices=None):
    """Delay, output slew and internal energy of every case, output, input event, slew and load.

    Times are in ns and energies in pJ. The energy of an event is the charge
    drawn from the copy's supply over the window less its leakage and less
    the charge that every rising load took, all times VDD. A load that
    settles at VDD takes C VDD, so that is the energy less C VDD^2. Every
    output that the event switches holds an equal share of it, so that a
    power tool that adds the outputs' energies counts the event once.
    """
    vdd = corner.vdd
    found = {}
    for case in cases(cell):
        shares = sum(1 for output in cell.outputs if sense(cell, output, case))
        for index in indices if indices is not None else range(len(SLEWS)):
            width = window(SLEWS[index])[1]
            for copy in copies(cell, partner):
                if not sense(cell, copy.output, case):
                    continue
                name = stem(cell, case, index, copy.output, copy.load, copy.edge)
                rail = vdd if copy.edge == "rise" else 0.0
                if abs(figures[f"{name}_end"] - rail) > SETTLED * vdd:
                    raise CharacteriseError(f"{cell.name} at {corner.name}: {copy.output} is not at its rail {width:g} ns after the edge ({name})")
                # a delay may be negative, where a slow input crosses half VDD after the output
                if figures[f"{name}_slew"] <= 0:
                    raise CharacteriseError(f"{cell.name} at {corner.name}: {name} gives an output slew that is not positive")
                charge = -(figures[f"{name}_charge"] - figures[f"{name}_rest"] * width * 1e-9)
                for output, capacitance in copy.loads.items():
                    label = "" if output == copy.output else f"_{output.lower()}"
                    moved = figures[f"{name}{label}_end"] - figures[f"{name}{label}_begin"]
                    if moved > 0:
                        charge -= capacitance * 1e-12 * moved
                event = event_of(cell, copy.output, case, copy.edge)
                found[case, copy.output, event, index, copy.load] = Point(
                    figures[f"{name}_delay"] * 1e9, figures[f"{name}_slew"] * 1e9, charge * vdd * 1e12 / shares
                )
    return found


def capacitances(cell, corner, figures):
    """The rise and fall capacitance of every input pin in pF, each the largest over the pin's cases."""
    found = {}
    for case in cases(cell):
        true, _ = cell.pairs[case.pair]
        for pin in filter(None, cell.pairs[case.pair]):
            for event in EVENTS:
                charge = figures[f"{case.label(cell)}_{pin.lower()}_{event}_charge"]
                # the pair's rise is its complement's fall
                own = event if pin == true else opposite(event)
                found[pin, own] = max(found.get((pin, own), 0.0), abs(charge) / corner.vdd * 1e12)
    missing = [pin for pin in cell.inputs if (pin, "rise") not in found]
    if missing:
        raise CharacteriseError(f"{cell.name}: no case switches {', '.join(missing)}")
    return found


def leakages(cell, corner, figures):
    """Leakage power in nW in every legal state, with each output checked at its level."""
    found = {}
    for state in states(cell):
        name = f"leakage_{state_name(cell, state)}"
        for output in cell.outputs:
            expected = cell.value(output, state) * corner.vdd
            if abs(figures[f"{name}_{output.lower()}"] - expected) > SETTLED * corner.vdd:
                raise CharacteriseError(f"{cell.name} at {corner.name}: {output} is not at its level in {name}")
        power = -figures[name] * corner.vdd * 1e9
        if power < 0:
            raise CharacteriseError(f"{cell.name} at {corner.name}: the supply takes current in {name}")
        found[state] = power
    return found


def slowest(tables):
    """For each table point, the side state whose delay is the largest.

    `tables` maps each side state to its delay table, a list of rows. Where two
    states give the same delay, the first one given is kept.
    """
    if not tables:
        raise CharacteriseError("no side state to choose from")
    order = list(tables)
    shape = [len(row) for row in tables[order[0]]]
    for state in order:
        if [len(row) for row in tables[state]] != shape:
            raise CharacteriseError(f"the delay table of side state {state} has another shape")
    chosen = []
    for row, width in enumerate(shape):
        line = []
        for column in range(width):
            best = order[0]
            for state in order[1:]:
                if tables[state][row][column] > tables[best][row][column]:
                    best = state
            line.append(best)
        chosen.append(line)
    return chosen


def when(cell, pair, sides):
    """A condition in the true inputs of the other pairs that holds in exactly the given side states."""
    others = [index for index in range(len(cell.pairs)) if index != pair]
    chosen = {tuple(side[index] for index in others) for side in sides}
    if len(chosen) == 2 ** len(others):
        return None
    # a pair whose flip maps the chosen states onto themselves is left out
    free = {
        position
        for position in range(len(others))
        if {tuple(1 - level if place == position else level for place, level in enumerate(state)) for state in chosen} == chosen
    }
    terms = set()
    for state in chosen:
        words = []
        for position, level in enumerate(state):
            if position not in free:
                pin = cell.pairs[others[position]][0]
                words.append(pin if level else f"!{pin}")
        terms.add("&".join(words))
    terms = sorted(terms)
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def table(found, chosen, output, event):
    """The points of the slowest side state at each slew and load."""
    delays = {case: [[found[case, output, event, index, load].delay for load in range(len(LOADS))] for index in range(len(SLEWS))] for case in chosen}
    picked = slowest(delays)
    return [[found[picked[index][load], output, event, index, load] for load in range(len(LOADS))] for index in range(len(SLEWS))]


def arcs(cell, found):
    """Every timing group: one for each output, related pin and sense.

    The complement of a pair switches with its true input, so it has the same
    tables with the opposite sense. Where the sense depends on the other
    pairs, each sense has a group of its own with the condition that selects
    it, and each group holds at each point the slowest side state it allows.
    """
    made = []
    for output in cell.outputs:
        for pair, (true, complement) in enumerate(cell.pairs):
            by_sense = {}
            for case in cases(cell):
                direction = sense(cell, output, case) if case.pair == pair else 0
                if direction:
                    by_sense.setdefault(direction, []).append(case)
            for direction, chosen in sorted(by_sense.items(), reverse=True):
                condition = when(cell, pair, [case.side for case in chosen]) if len(by_sense) > 1 else None
                # the true input's edge that makes the output rise, and the one that makes it fall
                rising = "rise" if direction > 0 else "fall"
                rise = table(found, chosen, output, rising)
                fall = table(found, chosen, output, opposite(rising))
                made.append(Arc(output, true, direction, condition, rise, fall))
                if complement:
                    made.append(Arc(output, complement, -direction, condition, rise, fall))
    return made


def crossing(worst):
    """The load at which `worst`, the largest output slew at each load, reaches MAX_TRANSITION, in pF.

    Between two loads the slew is taken as a straight line; where no load
    reaches the limit it is the last load.
    """
    if worst[0] > MAX_TRANSITION:
        raise CharacteriseError(f"the output slew is {worst[0]:.4g} ns at no load, past the limit of {MAX_TRANSITION} ns")
    for load in range(1, len(LOADS)):
        if worst[load] > MAX_TRANSITION:
            share = (MAX_TRANSITION - worst[load - 1]) / (worst[load] - worst[load - 1])
            return LOADS[load - 1] + share * (LOADS[load] - LOADS[load - 1])
    return LOADS[-1]


def max_capacitance(tables):
    """The load at which the largest output slew of the tables reaches MAX_TRANSITION, in pF."""
    return crossing([max(rows[index][load].slew for rows in tables for index in range(len(SLEWS))) for load in range(len(LOADS))])


def worst_slews(points, output):
    """The largest slew of `output` at each load, over every case, event and simulated input slew."""
    worst = [None] * len(LOADS)
    for (_, name, _, _, load), point in points.items():
        if name == output and (worst[load] is None or point.slew > worst[load]):
            worst[load] = point.slew
    if None in worst:
        raise CharacteriseError(f"no slew of {output} at the load of {LOADS[worst.index(None)]:g} pF")
    return worst


def tie_capacitance(figures, output):
    """The load on which a tie output, moved off its rail, returns from 20% to 80% within MAX_TRANSITION, in pF.

    The output is taken as its resistance at TIE_PULL into the load, an RC
    whose 20% to 80% time is RC ln 4.
    """
    moved = abs(figures[f"{output.lower()}_pulled"] - figures[f"{output.lower()}_free"])
    if moved <= 0:
        raise CharacteriseError(f"the tie output {output} does not move under a pull of {TIE_PULL * 1e6:g} uA")
    resistance = moved / TIE_PULL
    return MAX_TRANSITION * 1e-9 / (resistance * math.log((1 - SLEW_LOW) / (1 - SLEW_HIGH))) * 1e12


def max_capacitances(cell, made, partner=None):
    """Each output's max_capacitance from its arcs, and never more than its load in `partner`.

    `partner` holds the loads that the run gave the other outputs of a rising
    one, so that every rising arc holds the slowest load that the library
    allows on the other outputs.
    """
    found = {}
    for output in cell.outputs:
        load = max_capacitance([rows for arc in made if arc.output == output for rows in (arc.rise, arc.fall)])
        found[output] = min(load, partner[output]) if partner else load
    return found


def measured(cell, corner, figures, partner=None):
    found = {"leakage": leakages(cell, corner, figures)}
    if cell.logic:
        check_paced(cell, figures)
        points = results(cell, corner, figures, partner)
        found["arcs"] = arcs(cell, points)
        found["capacitance"] = capacitances(cell, corner, figures)
        found["max_capacitance"] = max_capacitances(cell, found["arcs"], partner)
    else:
        found["arcs"] = []
        found["capacitance"] = {}
        found["max_capacitance"] = {output: tie_capacitance(figures, output) for output in cell.outputs}
    return found


# Liberty

def number(value):
    return float(f"{value:.6g}")


def quoted(text):
    return EscapedString(text)


def listed(values):
    return [quoted(", ".join(f"{number(value):g}" for value in values))]


def lookup(kind, template, values):
    group = Group(kind, args=[template])
    group.attributes += [
        Attribute("index_1", listed(SLEWS)),
        Attribute("index_2", listed(LOADS)),
        Attribute("values", [listed(row)[0] for row in values]),
    ]
    return group


def library_group(corner):
    library = Group("library", args=[corner.library])
    library.attributes += [
        Attribute(
            "comment",
            quoted(
                f"written by {GENERATOR} from ngspice runs on the netlists of signoff extract; where an input edge "
                "switches several outputs, each output's rise_power and fall_power hold an equal share of the edge's energy"
            ),
        ),
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1mA")),
        Attribute("leakage_power_unit", quoted("1nW")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
    ]
    for edge in EVENTS:
        library.attributes += [
            Attribute(f"input_threshold_pct_{edge}", 100 * DELAY_THRESHOLD),
            Attribute(f"output_threshold_pct_{edge}", 100 * DELAY_THRESHOLD),
            Attribute(f"slew_lower_threshold_pct_{edge}", 100 * SLEW_LOW),
            Attribute(f"slew_upper_threshold_pct_{edge}", 100 * SLEW_HIGH),
        ]
    library.attributes += [
        Attribute("slew_derate_from_library", 1.0),
        Attribute("nom_process", 1.0),
        Attribute("nom_voltage", corner.vdd),
        Attribute("nom_temperature", corner.temp),
        Attribute("default_operating_conditions", corner.name),
        Attribute("default_max_transition", MAX_TRANSITION),
        Attribute("default_cell_leakage_power", 0.0),
        Attribute("default_leakage_power_density", 0.0),
        Attribute("default_input_pin_cap", 0.0),
        Attribute("default_output_pin_cap", 0.0),
        Attribute("default_inout_pin_cap", 0.0),
        Attribute("default_fanout_load", 1.0),
        Attribute("voltage_map", ["VPWR", corner.vdd]),
        Attribute("voltage_map", ["VPB", corner.vdd]),
        Attribute("voltage_map", ["VGND", 0.0]),
        Attribute("voltage_map", ["VNB", 0.0]),
    ]
    conditions = Group("operating_conditions", args=[corner.name])
    conditions.attributes += [Attribute("process", 1.0), Attribute("voltage", corner.vdd), Attribute("temperature", corner.temp)]
    library.groups.append(conditions)
    # a power table's slew is input_transition_time, the one name OpenSTA's report_power takes
    for kind, name, slew in (
        ("lu_table_template", "delay_template_7x7", "input_net_transition"),
        ("power_lut_template", "energy_template_7x7", "input_transition_time"),
    ):
        template = Group(kind, args=[name])
        template.attributes += [
            Attribute("variable_1", slew),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", listed(SLEWS)),
            Attribute("index_2", listed(LOADS)),
        ]
        library.groups.append(template)

    # the straight ramp that drives every input, as the times at which it reaches each share of VDD
    template = Group("lu_table_template", args=["driver_waveform_template"])
    template.attributes += [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "normalized_voltage"),
        Attribute("index_1", listed(SLEWS)),
        Attribute("index_2", listed(WAVEFORM_POINTS)),
    ]
    waveform = Group("normalized_driver_waveform", args=["driver_waveform_template"])
    waveform.attributes += [
        Attribute("driver_waveform_name", quoted("ramp")),
        Attribute("index_1", listed(SLEWS)),
        Attribute("index_2", listed(WAVEFORM_POINTS)),
        Attribute("values", [listed([slew / RAMP_SHARE * share for share in WAVEFORM_POINTS])[0] for slew in SLEWS]),
    ]
    library.groups += [template, waveform]
    return library


def supply_pins():
    found = []
    for pin, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        group = Group("pg_pin", args=[pin])
        group.attributes += [Attribute("voltage_name", pin), Attribute("pg_type", kind)]
        if kind in ("nwell", "pwell"):
            group.attributes.append(Attribute("physical_connection", "device_layer"))
        found.append(group)
    return found


def signal_pin(name, direction):
    pin = Group("pin", args=[name])
    pin.attributes += [
        Attribute("direction", direction),
        Attribute("related_power_pin", "VPWR"),
        Attribute("related_ground_pin", "VGND"),
    ]
    return pin


def timing_groups(arc):
    timing = Group("timing")
    timing.attributes += [
        Attribute("related_pin", quoted(arc.related)),
        Attribute("timing_sense", "positive_unate" if arc.sense > 0 else "negative_unate"),
        Attribute("timing_type", "combinational"),
    ]
    power = Group("internal_power")
    power.attributes.append(Attribute("related_pin", quoted(arc.related)))
    if arc.when:
        timing.attributes.append(Attribute("when", quoted(arc.when)))
        power.attributes.append(Attribute("when", quoted(arc.when)))
    delay, energy = "delay_template_7x7", "energy_template_7x7"
    timing.groups += [
        lookup("cell_rise", delay, [[point.delay for point in row] for row in arc.rise]),
        lookup("cell_fall", delay, [[point.delay for point in row] for row in arc.fall]),
        lookup("rise_transition", delay, [[point.slew for point in row] for row in arc.rise]),
        lookup("fall_transition", delay, [[point.slew for point in row] for row in arc.fall]),
    ]
    power.groups += [
        lookup("rise_power", energy, [[point.energy for point in row] for row in arc.rise]),
        lookup("fall_power", energy, [[point.energy for point in row] for row in arc.fall]),
    ]
    return [timing, power]


def cell_group(cell, found):
    group = Group("cell", args=[cell.name])
    group.attributes.append(Attribute("area", cell.area))
    if not cell.outputs:
        group.attributes += [Attribute("dont_touch", "true"), Attribute("dont_use", "true"), Attribute("is_physical_only", "true")]
        group.groups += supply_pins()
        return group
    leaks = found["leakage"]
    group.attributes.append(Attribute("cell_leakage_power", number(sum(leaks.values()) / len(leaks))))
    if cell.logic:
        group.attributes += [Attribute("driver_waveform_rise", quoted("ramp")), Attribute("driver_waveform_fall", quoted("ramp"))]
    group.groups += supply_pins()
    for state, value in leaks.items():
        leak = Group("leakage_power")
        levels = cell.levels(state)
        if cell.inputs:
            leak.attributes.append(Attribute("when", quoted("&".join(pin if levels[pin] else f"!{pin}" for pin in cell.inputs))))
        leak.attributes.append(Attribute("value", number(value)))
        group.groups.append(leak)
    for pin in cell.inputs:
        entry = signal_pin(pin, "input")
        rise, fall = found["capacitance"][pin, "rise"], found["capacitance"][pin, "fall"]
        entry.attributes += [
            Attribute("capacitance", number(max(rise, fall))),
            Attribute("rise_capacitance", number(rise)),
            Attribute("fall_capacitance", number(fall)),
            Attribute("max_transition", MAX_TRANSITION),
        ]
        group.groups.append(entry)
    for output in cell.outputs:
        entry = signal_pin(output, "output")
        function = cell.functions[output]
        entry.attributes += [
            Attribute("function", quoted(function if function in ("0", "1") else f"({function})")),
            Attribute("max_capacitance", number(found["max_capacitance"][output])),
        ]
        for arc in found["arcs"]:
            if arc.output == output:
                entry.groups += timing_groups(arc)
        group.groups.append(entry)
    return group


def liberty_text(corner, cells):
    """The Liberty file of one corner, from (cell, measured figures) in the library's order."""
    library = library_group(corner)
    for cell, found in cells:
        library.groups.append(cell_group(cell, found))
    return f"/* {corner.library}.lib, written by {GENERATOR} (make liberty); not to be edited */\n{library}\n"


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the Liberty file {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CharacteriseError(f"the Liberty file {path} cannot be read: {error}") from None


# the grid between its points

def refined(values):
    """The values with the middle of each interval between them added."""
    found = []
    for low, high in zip(values, values[1:]):
        found += [low, (low + high) / 2]
    return tuple(found + [values[-1]])


def between(rows):
    """Each point of a refined table that lies off the table's own grid, with its bilinear interpolation.

    The table's own grid is every second slew and load of the refined one, so
    a point between two of its slews or loads lies halfway and takes the mean
    of its two or four neighbours on that grid. Gives (slew index, load index,
    simulated, interpolated) in the refined table's indices.
    """
    if len(rows) % 2 == 0 or any(len(row) != len(rows[0]) for row in rows) or len(rows[0]) % 2 == 0:
        raise CharacteriseError("a refined table needs an odd number of slews and of loads, all rows alike")
    found = []
    for index, row in enumerate(rows):
        for load, value in enumerate(row):
            if index % 2 == 0 and load % 2 == 0:
                continue
            slews = (index - 1, index + 1) if index % 2 else (index,)
            loads = (load - 1, load + 1) if load % 2 else (load,)
            corners = [rows[slew][column] for slew in slews for column in loads]
            found.append((index, load, value, sum(corners) / len(corners)))
    return found


def between_report(cell, corner, found):
    """The worst interpolation error of each kind of table of a cell, as log lines."""
    lines = []
    kinds = {"delay": lambda point: point.delay, "slew": lambda point: point.slew}
    for kind, value in kinds.items():
        worst = None
        for arc in found["arcs"]:
            for edge, rows in (("rise", arc.rise), ("fall", arc.fall)):
                for index, load, simulated, interpolated in between([[value(point) for point in row] for row in rows]):
                    error = abs(interpolated - simulated)
                    # the arcs check allows 5% or 2 ps, whichever is more
                    score = min(error / abs(simulated) / 0.05 if simulated else float("inf"), error / 0.002)
                    if worst is None or score > worst[0]:
                        worst = (score, arc, edge, index, load, simulated, interpolated)
        score, arc, edge, index, load, simulated, interpolated = worst
        lines.append(
            f"between {corner.name} {cell.name} {kind}: worst {abs(interpolated - simulated) / abs(simulated) * 100:.2f}% "
            f"({abs(interpolated - simulated) * 1000:.1f} ps, {score:.2f} of the allowance) on {arc.related} to {arc.output} {edge}"
            f"{' when ' + arc.when if arc.when else ''} at slew {SLEWS[index]:g} ns and load {LOADS[load]:g} pF"
        )
    return lines


def use_grid(slews, loads):
    global SLEWS, LOADS
    SLEWS, LOADS = tuple(slews), tuple(loads)


# runs

def simulate(cell, corner, text, folder):
    try:
        return spice.run(text, folder)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None


def partner_loads(cell, corner, netlist, folder, models=None):
    """Each output's max_capacitance with every other output free, from the largest input slew alone, in pF.

    The rising arcs need the other outputs at their max_capacitance, which
    their own tables give only after the run. This short run breaks that
    circle. At the heavy loads that set max_capacitance an output's slew
    hardly depends on the input's, so the full tables give nearly the same
    load, and the published max_capacitance is held to this one.
    """
    indices = (len(SLEWS) - 1,)
    text, names = deck(cell, corner, netlist, models, indices=indices)
    figures = read_figures(simulate(cell, corner, text, folder), names)
    check_paced(cell, figures, indices)
    points = results(cell, corner, figures, indices=indices)
    return {output: crossing(worst_slews(points, output)) for output in cell.outputs}


def characterise(name, corner, root, folder, models=None):
    """One cell at one corner, in its run folder `folder`; a cell with no output is not simulated.

    A cell with more than one output first runs the short partner run in the
    folder's partner folder.
    """
    root = Path(root)
    folder = Path(folder)
    cell = describe(name, root / "build" / "views" / f"{name}.lef")
    if not cell.outputs:
        return cell, {}
    netlist = root / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"the extracted netlist {netlist} is missing; signoff extract writes it")
    partner = partner_loads(cell, corner, netlist, folder / "partner", models) if cell.logic and len(cell.outputs) > 1 else None
    text, names = deck(cell, corner, netlist, models, partner)
    found = measured(cell, corner, read_figures(simulate(cell, corner, text, folder), names), partner)
    found["partner"] = partner or {}
    return cell, found


def points_of(cell):
    return len(cases(cell)) * len(SLEWS) * len(LOADS)


class Log:
    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")

    def __call__(self, message):
        print(message, flush=True)
        with self.path.open("a") as stream:
            stream.write(message + "\n")


def job(name, corner, root, runs, log):
    started = time.monotonic()
    cell, found = characterise(name, corner, root, runs / corner.name / name)
    ended = time.monotonic()
    if cell.logic:
        points = points_of(cell)
        log(f"{corner.name} {name}: {len(cases(cell))} cases, {points} table points in {ended - started:.1f} s, {(ended - started) / points:.3f} s a table point")
        if found["partner"]:
            loads = ", ".join(f"{output} {load * 1000:.1f} fF" for output, load in found["partner"].items())
            published = ", ".join(f"{output} {load * 1000:.1f} fF" for output, load in found["max_capacitance"].items())
            log(f"{corner.name} {name}: partner loads {loads}; max_capacitance {published}")
    elif cell.outputs:
        log(f"{corner.name} {name}: leakage and output resistance in {ended - started:.1f} s")
    return cell, found, started, ended


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.characterise")
    parser.add_argument("--corners", default="tt,ss,fs")
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--limits", default="signoff/etchloop.limits.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--between", action="store_true", help="simulate the middles of the grid too, and log how far the tables' interpolation lies from them; no Liberty is written")
    args = parser.parse_args(argv)
    if args.between:
        use_grid(refined(SLEWS), refined(LOADS))
    root = Path(args.root).resolve()
    runs = root / "build" / ("between" if args.between else "characterise")
    log = Log(runs / "characterise.log")
    started = time.monotonic()
    try:
        known = {corner.name: corner for corner in read_corners(root / args.limits)}
        unknown = [name for name in args.corners.split(",") if name not in known]
        if unknown:
            raise CharacteriseError(f"{args.limits} has no corner {', '.join(unknown)}")
        corners = [known[name] for name in args.corners.split(",")]
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise CharacteriseError(f"{', '.join(unknown)} is not a cell of the library")
        cells = [name for name in CELLS if name in args.cells]

        # the largest jobs first, so that the workers finish close together
        sizes = {name: points_of(describe(name, root / "build" / "views" / f"{name}.lef")) for name in cells}
        jobs = sorted(product(corners, cells), key=lambda item: -sizes[item[1]])
        with ThreadPoolExecutor(args.workers) as pool:
            futures = {item: pool.submit(job, item[1], item[0], root, runs, log) for item in jobs}
            done = {item: future.result() for item, future in futures.items()}

        if args.between:
            for (corner, name), (cell, found, *_) in sorted(done.items(), key=lambda item: (item[0][0].name, item[0][1])):
                if cell.logic:
                    for line in between_report(cell, corner, found):
                        log(line)
            log(f"the grid check took {(time.monotonic() - started) / 60:.2f} min with {args.workers} workers")
            return 0
        out = root / args.out
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            results = [done[corner, name] for name in cells]
            seconds = sum(ended - begun for _, _, begun, ended in results)
            span = max(ended for *_, ended in results) - min(begun for *_, begun, _ in results)
            points = sum(points_of(cell) for cell, *_ in results if cell.logic)
            path = out / f"{corner.library}.lib"
            path.write_text(liberty_text(corner, [(cell, found) for cell, found, *_ in results]))
            read_liberty(path)
            each = f", {seconds / points:.3f} s a table point" if points else ""
            log(f"corner {corner.name}: {points} table points, {seconds / 60:.2f} min of ngspice processes over {span / 60:.2f} min{each}; wrote {path}")
    except CharacteriseError as error:
        log(f"characterisation failed: {error}")
        return 1
    log(f"characterisation took {(time.monotonic() - started) / 60:.2f} min with {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
