import argparse
import json
import math
import os
import re
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from etchloop import spice
from etchloop.cells import SUPPLIES, cell_modules
from etchloop.characterise import CharacteriseError, cases, read_corners, sense
from etchloop.checks import read_text
from etchloop.checks.contacts import CheckError, commit
from etchloop.checks.ratio import BenchError, Subcircuit, evaluate, subcircuits

PROGRAM = "python -m etchloop.compare"
KIT = "sky130_fd_sc_hvl"
KIT_FOLDER = Path("tests/fixtures") / KIT
LIMITS = Path("signoff/etchloop.limits.toml")
EXTRACTED = Path("build/extracted")
OUT = Path("build/compare")
CORNERS = ("tt", "ss")
ROW_HEIGHT = 4.07
BENCHES = ("datasheet", "chain")
# the bench that the sizing loop and the sign-off rows score
SCORED = "chain"


@dataclass(frozen=True)
class Rail:
    output: str
    kit: str
    kit_output: str


# each output of a compared cell with the kit cell that makes the same rail
RAILS = {
    "etchloop_hv__inv_1": (Rail("Y", "inv_1", "Y"),),
    "etchloop_hv__dand2_1": (Rail("X", "and2_1", "X"), Rail("X_N", "nand2_1", "Y")),
    "etchloop_hv__dxor2_1": (Rail("X", "xor2_1", "X"), Rail("X_N", "xnor2_1", "Y")),
}
TIES = {"etchloop_hv__tie_1": "conb_1"}

# Thresholds as parts of VDD. The input is a straight ramp that takes
# INPUT_SLEW between SLEW_LOW and SLEW_HIGH, the same on both sides.
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
INPUT_SLEW = 0.2e-9
RAMP = INPUT_SLEW / (SLEW_HIGH - SLEW_LOW)
DATASHEET_LOAD = 10e-15
WIRE = 2e-15
STAGES = 6
MEASURED_STAGE = 4

# The input rises at START and falls HALF later. Each edge's charge is
# counted from QUIET before its ramp to QUIET before the next, and there
# every measured output must lie within SETTLED of VDD of its rail.
START = 1e-9
HALF = 6e-9
QUIET = 0.5e-9
SETTLED = 0.02
# the largest time step; 5 ps moved no delay by more than 0.1 ps
STEP = 10e-12

# the gmin of sign-off's [spice] options and of the characteriser, since
# ngspice's default of 1e-12 S puts picoamperes on every reversed junction
GMIN = 1e-15

# ratios are printed to DIGITS decimals, rounded up
DIGITS = 4
RATCHET = Decimal("1.01")

LEF_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Logic:
    """The pins and function of a cell, in the characteriser's terms: pairs of a true input and its complement."""

    name: str
    inputs: tuple
    outputs: tuple
    pairs: tuple
    functions: dict

    def value(self, output, pair_levels):
        levels = {}
        for (true, complement), level in zip(self.pairs, pair_levels):
            levels[true] = level
            if complement:
                levels[complement] = 1 - level
        return evaluate(self.functions[output], levels)


@dataclass(frozen=True)
class Part:
    """One subcircuit on the bench, under its label in the deck."""

    label: str
    logic: Logic
    subcircuit: Subcircuit


# cells, kit cells and their files

def kit_name(kit):
    return f"{KIT}__{kit}"


def kit_paths(kit, root="."):
    folder = Path(root) / KIT_FOLDER / kit
    return folder / f"{kit_name(kit)}.spice", folder / f"{kit_name(kit)}.lef"


def lef_area(path, name):
    """Width from the SIZE of MACRO `name` times the row height, in um2."""
    text = read_text(path, "LEF", CompareError)
    macros = {match[1]: match[2] for match in LEF_MACRO.finditer(text)}
    if name not in macros:
        raise CompareError(f"LEF {path} has no MACRO {name}")
    sizes = LEF_SIZE.findall(macros[name])
    if len(sizes) != 1:
        raise CompareError(f"MACRO {name} in {path} has {len(sizes)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise CompareError(f"MACRO {name} in {path} has SIZE {' BY '.join(sizes[0])}, not two numbers") from None
    if not (math.isfinite(width) and width > 0):
        raise CompareError(f"MACRO {name} in {path} is {sizes[0][0]} um wide")
    if not math.isclose(height, ROW_HEIGHT, abs_tol=1e-6):
        raise CompareError(f"MACRO {name} in {path} is {height:g} um high, not the row's {ROW_HEIGHT} um")
    return width * ROW_HEIGHT


def describe(name):
    if name not in RAILS:
        raise CompareError(f"{name} is not a compared cell (compared: {', '.join(RAILS)})")
    module = cell_modules()[name]
    pairs = getattr(module, "PAIRS", None) or [(pin, None) for pin in module.INPUTS]
    return Logic(name, tuple(module.INPUTS), tuple(module.OUTPUTS), tuple(tuple(pair) for pair in pairs), dict(module.FUNCTIONS))


def kit_logic(name, rail):
    """The kit cell that makes one rail of `name`: the same true inputs, single-rail, and the rail's function."""
    own = describe(name)
    pairs = tuple((true, None) for true, _ in own.pairs)
    return Logic(kit_name(rail.kit), tuple(true for true, _ in pairs), (rail.kit_output,), pairs, {rail.kit_output: own.functions[rail.output]})


def netlist_text(netlist):
    """A Path is read; a str is the netlist's own text."""
    if isinstance(netlist, Path):
        return read_text(netlist, "netlist", CompareError)
    if not isinstance(netlist, str) or not netlist.strip():
        raise CompareError("the netlist text is empty")
    return netlist


def subcircuit_of(netlist, name, shown):
    try:
        found = subcircuits(netlist_text(netlist))
    except BenchError as error:
        raise CompareError(f"{shown}: {error}") from None
    if name not in found:
        raise CompareError(f"{shown} has no .subckt {name}")
    return found[name]


def part(label, logic, subcircuit, shown):
    needed = set(logic.inputs) | set(logic.outputs) | set(SUPPLIES)
    missing = sorted(needed - set(subcircuit.ports))
    extra = sorted(set(subcircuit.ports) - needed)
    if missing or extra:
        said = [f"lacks {', '.join(missing)}"] if missing else []
        said += [f"has the unknown ports {', '.join(extra)}"] if extra else []
        raise CompareError(f"{shown}: .subckt {subcircuit.name} {' and '.join(said)}")
    if len(logic.outputs) == 2 and any(complement is None for _, complement in logic.pairs):
        raise CompareError(f"{logic.name} has two outputs but an input without its complement")
    return Part(label, logic, subcircuit)


def etchloop_part(name, netlist, label=None, subckt=None):
    """The cell `name`, or a candidate for it, from .subckt `subckt` (default `name`) of a netlist path or text."""
    shown = str(netlist) if isinstance(netlist, Path) else f"the netlist of {label or name}"
    return part(label or name, describe(name), subcircuit_of(netlist, subckt or name, shown), shown)


def kit_parts(names, root="."):
    """The kit cells that make the rails of the given compared cells, each once."""
    found = {}
    for name in names:
        for rail in RAILS[name]:
            logic = kit_logic(name, rail)
            if logic.name not in found:
                path, _ = kit_paths(rail.kit, root)
                found[logic.name] = part(logic.name, logic, subcircuit_of(path, logic.name, str(path)), str(path))
    return list(found.values())


# the deck

def g(value):
    return f"{value:.6g}"


def edge_word(direction):
    return "rise" if direction > 0 else "fall"


@dataclass
class Probe:
    """One measured copy, with the edge that each of its switching outputs makes at the first event."""

    part: str
    bench: str
    arc: str
    copy: str
    outputs: dict


class Deck:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = []
        self.control = []
        self.names = []
        self.probes = []
        self.count = 0

    def measure(self, name, text):
        self.names.append(name)
        self.control.append(f"meas tran {name} {text}")

    def sources(self):
        # the operating points and the transient alter the ramps' waveforms
        self.lines += [
            f"vramp ramp 0 pwl(0 0 {g(START)} 0)",
            f"vramp_n ramp_n 0 pwl(0 {g(self.vdd)} {g(START)} {g(self.vdd)})",
            f"vhigh high 0 {g(self.vdd)}",
            f"vrail rail 0 {g(self.vdd)}",
        ]

    def copy(self):
        self.count += 1
        return f"c{self.count}"

    def own_supply(self, copy):
        supply = f"supply_{copy}"
        self.lines.append(f"v{supply} {supply} 0 {g(self.vdd)}")
        return supply

    def place(self, part, copy, inputs, supply, load):
        """A copy of `part` with its inputs on the given nets, each output on a net of its own with `load` to ground."""
        nets = dict(inputs)
        nets.update({pin: supply for pin in ("VPWR", "VPB")})
        nets.update({pin: "0" for pin in ("VGND", "VNB")})
        for output in part.logic.outputs:
            nets[output] = f"{copy}_{output.lower()}"
            self.lines.append(f"c{copy}_{output.lower()} {nets[output]} 0 {g(load)}")
        self.lines.append(f"x{copy} {' '.join(nets[port] for port in part.subcircuit.ports)} {part.label}")
        return nets

    def held(self, part, case):
        nets = {}
        for index, (true, complement) in enumerate(part.logic.pairs):
            if index != case.pair:
                nets[true] = "high" if case.side[index] else "0"
                if complement:
                    nets[complement] = "0" if case.side[index] else "high"
        return nets

    def driven(self, part, case):
        true, complement = part.logic.pairs[case.pair]
        return {true: "ramp", **({complement: "ramp_n"} if complement else {}), **self.held(part, case)}

    def datasheet(self, part, case):
        copy = self.copy()
        inputs = self.driven(part, case)
        nets = self.place(part, copy, inputs, self.own_supply(copy), DATASHEET_LOAD)
        self.probe(part, "datasheet", case, copy, self.references(part, case, nets, inputs, +1))

    def chain(self, part, case):
        """STAGES copies in a row, each output carrying WIRE and the next copy's input, the MEASURED_STAGE one measured.

        A single output drives the next copy's switching input. A DCVSL
        cell's first output drives the true input of the pair and its second
        the complement.
        """
        pair = part.logic.pairs[case.pair]
        outputs = part.logic.outputs
        inputs = self.driven(part, case)
        # the edge of the true input at the first event, +1 rising
        polarity = +1
        for stage in range(1, STAGES + 1):
            copy = self.copy()
            measured = stage == MEASURED_STAGE
            nets = self.place(part, copy, inputs, self.own_supply(copy) if measured else "rail", WIRE)
            if measured:
                self.probe(part, "chain", case, copy, self.references(part, case, nets, inputs, polarity))
            passed = sense(part.logic, outputs[0], case)
            if not passed:
                raise CompareError(f"{part.label}: {outputs[0]} does not follow the pair of {pair[0]} in arc {case.label(part.logic)}")
            polarity *= passed
            inputs = {pair[0]: nets[outputs[0]], **({pair[1]: nets[outputs[1]]} if pair[1] else {}), **self.held(part, case)}

    def references(self, part, case, nets, inputs, polarity):
        """Each switching output's net, its reference input's net, and both their edges at the first event.

        A single-rail cell's output is timed from its one switching input. A
        DCVSL output is timed from the input of the pair that it follows, the
        true one where it rises with the true input and the complement where
        it falls with it, so that both of its edges are timed from an input
        edge of the same direction. In a chain whose rails are skewed that is
        the edge that moves it, and the other rail's edge may come after it.
        """
        pair = part.logic.pairs[case.pair]
        found = {}
        for output in part.logic.outputs:
            direction = sense(part.logic, output, case)
            if direction:
                role = 1 if pair[1] and direction < 0 else 0
                found[output] = (nets[output], inputs[pair[role]], -polarity if role else polarity, direction * polarity)
        return found

    def probe(self, part, bench, case, copy, outputs):
        """Delays of each output's two edges, its levels at each window's end, and the charge drawn in each window.

        `outputs` maps each output to its net, its reference input's net,
        that input's edge at the first event and the output's own edge then.
        """
        half = DELAY_THRESHOLD * self.vdd
        windows = self.windows()
        edges = {}
        for output, (net, reference, before, after) in outputs.items():
            stem = f"{copy}_{output.lower()}"
            for event, sign in ((1, +1), (2, -1)):
                trig, targ = edge_word(before * sign), edge_word(after * sign)
                self.measure(f"{stem}_d{event}", f"trig v({reference}) val={g(half)} {trig}=1 targ v({net}) val={g(half)} {targ}=1")
                self.measure(f"{stem}_v{event}", f"find v({net}) at={g(windows[event - 1][1])}")
            edges[output] = after
        for event, (begin, end) in enumerate(windows, 1):
            self.measure(f"{copy}_q{event}", f"integ i(vsupply_{copy}) from={g(begin)} to={g(end)}")
            self.names.append(f"{copy}_k{event}")
        self.probes.append(Probe(part.label, bench, case.label(part.logic), copy, edges))

    def leakage(self):
        """An operating point with the ramps low, the state after the second edge, and one with them high, after the first.

        The supply current at a window's end is no measure of leakage: a node
        that approaches its rail through a device in weak inversion still drew
        tens of nA 5 ns after the edge, which over a window came to as much as
        1.3% of a chain stage's energy. That tail is counted as switching.
        """
        ramps = {"ramp": (0.0, self.vdd), "ramp_n": (self.vdd, 0.0)}
        lines = []
        for event, level in ((2, 0), (1, 1)):
            for net, levels in ramps.items():
                lines.append(f"alter @v{net}[pwl] = [ 0 {g(levels[level])} {g(START)} {g(levels[level])} ]")
            lines.append("op")
            for probe in self.probes:
                lines += [f"let {probe.copy}_k{event} = i(vsupply_{probe.copy})", f"print {probe.copy}_k{event}"]
            lines.append("destroy all")
        return "\n".join(lines)

    def transient(self):
        ramp = [0.0, 0.0, START, 0.0, START + RAMP, self.vdd, START + HALF, self.vdd, START + HALF + RAMP, 0.0]
        lines = [
            f"alter @vramp[pwl] = [ {' '.join(g(value) for value in ramp)} ]",
            f"alter @vramp_n[pwl] = [ {' '.join(g(value if index % 2 == 0 else self.vdd - value) for index, value in enumerate(ramp))} ]",
            f"tran {g(STEP)} {g(START + 2 * HALF)} 0 {g(STEP)}",
        ]
        return "\n".join(lines + self.control)

    def windows(self):
        first = START - QUIET
        return [(first, first + HALF), (first + HALF, first + 2 * HALF)]

    def text(self, parts, header):
        netlist = [header, f".temp {g(self.corner.temp)}"]
        for item in parts:
            netlist.append(f".subckt {item.label} {' '.join(item.subcircuit.ports)}")
            netlist += [" ".join(words) for words in item.subcircuit.elements]
            netlist.append(f".ends {item.label}")
        netlist += self.lines
        return spice.deck("\n".join(netlist), self.leakage(), self.transient(), title=f"{PROGRAM}: same-bench comparison at {self.corner.name}")


def header(corner, models=None):
    try:
        lines = [f"* section {corner.section} of the combined models", *spice.section_lines(corner.section, models)]
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None
    return "\n".join([*lines, f".option gmin={g(GMIN)}"])


def build(parts, corner, models=None):
    """The deck of all parts at one corner, every arc of each at the datasheet point and in a chain."""
    labels = [item.label for item in parts]
    if len(set(labels)) != len(labels):
        raise CompareError("two parts of one deck share a label")
    deck = Deck(corner)
    deck.sources()
    for item in parts:
        for case in cases(item.logic):
            deck.datasheet(item, case)
            deck.chain(item, case)
    return deck, deck.text(parts, header(corner, models))


# reading the run

def read_figures(text, names):
    try:
        found = spice.figures(text)
    except ValueError as error:
        raise CompareError(f"ngspice printed a garbled figure: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"ngspice printed no value for {len(missing)} of {len(names)} measurements, first {missing[0]}")
    unasked = sorted(set(found) - set(names))
    if unasked:
        raise CompareError(f"ngspice printed figures that the deck does not ask for: {', '.join(unasked[:5])}")
    return found


def mean(values):
    values = list(values)
    if not values:
        raise CompareError("no value to take the mean of")
    return sum(values) / len(values)


def geometric_mean(values):
    values = list(values)
    if not values:
        raise CompareError("no value to take the geometric mean of")
    if any(not (math.isfinite(value) and value > 0) for value in values):
        raise CompareError(f"a geometric mean needs positive numbers, not {values}")
    return math.exp(sum(math.log(value) for value in values) / len(values))


def summary(arcs):
    """Each output's delay, the mean of its rise and fall over the arcs, and the mean energy over the arcs."""
    if not arcs:
        raise CompareError("no arc was measured")
    outputs = set(next(iter(arcs.values()))["delay_ps"])
    for label, arc in arcs.items():
        if set(arc["delay_ps"]) != outputs:
            raise CompareError(f"arc {label} switches {', '.join(sorted(arc['delay_ps']))}, not {', '.join(sorted(outputs))}")
    return {
        "delay_ps": {output: mean(delay for arc in arcs.values() for delay in arc["delay_ps"][output].values()) for output in sorted(outputs)},
        "energy_fj": mean(arc["energy_fj"] for arc in arcs.values()),
    }


def results(deck, figures):
    """Delay in ps of each output's edges and energy in fJ of each part, bench and arc, from the printed figures.

    The energy of an arc is the charge drawn from the copy's own supply over
    one rise and one fall of each output, less the leakage over the same two
    windows, times VDD.
    """
    vdd = deck.vdd
    found = {}
    for probe in deck.probes:
        where = f"{probe.part} in the {probe.bench} bench, arc {probe.arc}"
        arc = {"delay_ps": {}, "energy_fj": 0.0}
        for output, first in probe.outputs.items():
            edges = {}
            for event, direction in ((1, first), (2, -first)):
                edge = edge_word(direction)
                level = figures[f"{probe.copy}_{output.lower()}_v{event}"]
                if abs(level - (vdd if direction > 0 else 0.0)) > SETTLED * vdd:
                    raise CompareError(f"{where}: {output} is at {level:.3g} V at the end of its {edge} window, not at its rail")
                delay = figures[f"{probe.copy}_{output.lower()}_d{event}"]
                if not delay > 0:
                    raise CompareError(f"{where}: the {edge} delay of {output} is {delay:.3g} s, not positive")
                edges[edge] = delay * 1e12
            arc["delay_ps"][output] = edges
        for event, (begin, end) in enumerate(deck.windows(), 1):
            # the supply's current is negative while it delivers
            drawn = -figures[f"{probe.copy}_q{event}"]
            leaking = -figures[f"{probe.copy}_k{event}"]
            arc["energy_fj"] += (drawn - leaking * (end - begin)) * vdd * 1e15
        if not arc["energy_fj"] > 0:
            raise CompareError(f"{where}: the supply delivers {arc['energy_fj']:.3g} fJ, not a positive energy")
        found.setdefault(probe.part, {}).setdefault(probe.bench, {"arcs": {}})["arcs"][probe.arc] = arc
    for benches in found.values():
        for bench in benches.values():
            bench.update(summary(bench["arcs"]))
    return found


def simulate(parts, corner, folder, models=None):
    """All parts at one corner in one ngspice process in `folder`: figures by part label and bench."""
    deck, text = build(parts, corner, models)
    try:
        output = spice.run(text, folder)
    except spice.SpiceError as error:
        raise CompareError(f"at {corner.name}: {error}") from None
    return results(deck, read_figures(output, deck.names))


# ratios

def corner_ratios(name, figures, label=None):
    """Each rail's delay ratio and the energy ratio of `name` (under `label`) against its kit cells, in each bench, at one corner."""
    label = label or name
    found = {}
    for bench in BENCHES:
        own = figures[label][bench]
        rails, kit_energy = {}, 0.0
        for rail in RAILS[name]:
            kit = figures[kit_name(rail.kit)][bench]
            if set(kit["arcs"]) != set(own["arcs"]):
                raise CompareError(f"{label} and {kit_name(rail.kit)} were measured over different arcs in the {bench} bench")
            rails[rail.output] = own["delay_ps"][rail.output] / kit["delay_ps"][rail.kit_output]
            kit_energy += kit["energy_fj"]
        found[bench] = {"rail_delay": rails, "energy": own["energy_fj"] / kit_energy}
    return found


def worst_rail(rails):
    """The rail with the largest ratio, and that ratio; of two equal, the first."""
    if not rails:
        raise CompareError("no rail to take the worst of")
    output = max(rails, key=rails.get)
    return output, rails[output]


def loop_ratios(by_corner):
    """The loop's form of one cell's ratios at the corners: the geometric mean over them, and the worst rail's delay."""
    found = {}
    for bench in BENCHES:
        outputs = next(iter(by_corner.values()))[bench]["rail_delay"]
        rails = {output: geometric_mean(ratios[bench]["rail_delay"][output] for ratios in by_corner.values()) for output in outputs}
        output, delay = worst_rail(rails)
        energy = geometric_mean(ratios[bench]["energy"] for ratios in by_corner.values())
        found[bench] = {"rail_delay": rails, "worst_rail": output, "delay": delay, "energy": energy}
    return found


def areas(names, root="."):
    """Area in um2 of each compared cell and of its kit cells, and their ratio."""
    found = {}
    for name in names:
        own = lef_area(Path(root) / "cells" / f"{name}.lef", name)
        kits = [rail.kit for rail in RAILS[name]] if name in RAILS else [TIES[name]]
        kit = {kit_name(item): lef_area(kit_paths(item, root)[1], kit_name(item)) for item in kits}
        found[name] = {"etchloop_um2": own, "kit_um2": kit, "ratio": own / sum(kit.values())}
    return found


# runs

def corners_of(root, names=CORNERS):
    try:
        known = {corner.name: corner for corner in read_corners(Path(root) / LIMITS)}
    except CharacteriseError as error:
        raise CompareError(str(error)) from None
    missing = [name for name in names if name not in known]
    if missing:
        raise CompareError(f"{LIMITS} has no corner {', '.join(missing)}")
    return [known[name] for name in names]


def measure(name, netlist, corner, folder, kit=True, root=".", subckt=None, models=None):
    """Figures of one etchloop cell or candidate at one corner, for the sizing loop.

    `netlist` is a Path to read or the netlist's text, holding .subckt
    `subckt` (default `name`). With `kit` true, the kit cells of its rails
    are simulated in the same ngspice process and the corner's ratios come
    back too.
    """
    parts = [etchloop_part(name, netlist, subckt=subckt)]
    if kit:
        parts += kit_parts([name], root)
    found = simulate(parts, corner, folder, models)
    result = {"corner": corner.name, "figures": found}
    if kit:
        result["ratios"] = corner_ratios(name, found)
    return result


def compare(names, netlists, folder, root=".", workers=1, models=None):
    """Every compared cell and its kit cells at tt and ss, one ngspice process a corner, with areas and ratios."""
    corners = corners_of(root)
    parts = [etchloop_part(name, netlists[name]) for name in names] + kit_parts(names, root)
    with ThreadPoolExecutor(workers) as pool:
        futures = {corner.name: pool.submit(simulate, parts, corner, Path(folder) / corner.name, models) for corner in corners}
        found = {name: future.result() for name, future in futures.items()}
    by_cell = {name: {corner: corner_ratios(name, found[corner]) for corner in found} for name in names}
    return {
        "generator": f"written by {PROGRAM}",
        "corners": {corner.name: {"section": corner.section, "vdd": corner.vdd, "temp": corner.temp} for corner in corners},
        "figures": found,
        "areas": areas([*names, *TIES], root),
        "ratios": by_cell,
        "scores": {name: loop_ratios(ratios) for name, ratios in by_cell.items()},
    }


def arc_words(label):
    """The switching pin and each held pin with its level, from an arc label such as a_b1."""
    words = label.split("_")
    held = []
    for word in words[1:]:
        if len(word) < 2 or word[-1] not in "01":
            raise CompareError(f"arc label {label} is not understood")
        held.append((word[:-1].upper(), int(word[-1])))
    return words[0].upper(), held


def kit_datasheet_delays(report):
    """The kit cells' datasheet delays in ns, as {(kit cell, arc, corner): ns}, for the Liberty bias table.

    The kit cell is its short name (xor2_1), and the arc reads as the
    Liberty comparison labels it: "A to X rise, B=0", the switching input,
    the output and its edge, and each held input with its level.
    """
    found = {}
    for corner, parts in report["figures"].items():
        for label, benches in parts.items():
            if not label.startswith(f"{KIT}__"):
                continue
            for arc, values in benches["datasheet"]["arcs"].items():
                pin, held = arc_words(arc)
                for output, edges in values["delay_ps"].items():
                    for edge, delay in edges.items():
                        key = f"{pin} to {output} {edge}" + "".join(f", {other}={level}" for other, level in held)
                        found[short(label), key, corner] = delay / 1000
    return found


# printing

def printed(value, digits=DIGITS):
    """The value rounded up in its last printed digit, so that a value just past a bound never prints at or inside it."""
    if not math.isfinite(value):
        raise CompareError(f"{value} is not a finite figure")
    return Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-digits), rounding=ROUND_CEILING)


def ratchet(today, digits=DIGITS):
    """The ratchet row's bound: today's printed figure plus 1%, rounded up in the last printed digit."""
    return (Decimal(str(today)) * RATCHET).quantize(Decimal(1).scaleb(-digits), rounding=ROUND_CEILING)


def bench_lines(report):
    """The `name = value` lines of the sign-off command bench, in the loop's form, from the scored bench."""
    lines = []
    for name, scored in report["scores"].items():
        chain = scored[SCORED]
        lines.append(f"{name}_delay_ratio = {printed(chain['delay'])}")
        lines.append(f"{name}_energy_ratio = {printed(chain['energy'])}")
        lines.append(f"{name}_area_ratio = {printed(report['areas'][name]['ratio'])}")
        if len(chain["rail_delay"]) > 1:
            lines += [f"{name}_{output.lower()}_delay_ratio = {printed(value)}" for output, value in chain["rail_delay"].items()]
    lines += [f"{name}_area_ratio = {printed(report['areas'][name]['ratio'])}" for name in TIES]
    return lines


def table(report):
    """Every figure and ratio of a run, as printed lines."""
    lines = []
    for corner, parts in report["figures"].items():
        lines.append(f"corner {corner}")
        for bench in BENCHES:
            for label, benches in parts.items():
                delays = ", ".join(f"{output} {value:.1f} ps" for output, value in benches[bench]["delay_ps"].items())
                lines.append(f"  {bench:9s} {label:28s} {delays}; {benches[bench]['energy_fj']:.1f} fJ")
    lines.append("ratios, etchloop over kit")
    for name, by_corner in report["ratios"].items():
        for bench in BENCHES:
            for corner, ratios in by_corner.items():
                rails = ", ".join(f"{output} {value:.4f}" for output, value in ratios[bench]["rail_delay"].items())
                lines.append(f"  {name:22s} {bench:9s} {corner}: delay {rails}; energy {ratios[bench]['energy']:.4f}")
            scored = report["scores"][name][bench]
            rails = ", ".join(f"{output} {value:.4f}" for output, value in scored["rail_delay"].items())
            lines.append(f"  {name:22s} {bench:9s} geometric mean: delay {scored['delay']:.4f} ({rails}); energy {scored['energy']:.4f}")
    for name, area in report["areas"].items():
        kit = " + ".join(f"{value:.4f}" for value in area["kit_um2"].values())
        lines.append(f"  {name:22s} area {area['etchloop_um2']:.4f} um2 against {kit} um2, ratio {area['ratio']:.4f}")
    return lines


# the results document

def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=79).splitlines() + [""]


def list_table(title, widths, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines + [""]


def short(name):
    return name.removeprefix("etchloop_hv__").removeprefix(f"{KIT}__")


def arc_phrase(label):
    pin, held = arc_words(label)
    return f"{pin} with {' and '.join(f'{other} at {level}' for other, level in held)}" if held else pin


def sections(report, command, revision):
    """The same-bench sections of the results document, each table naming the run `command` at commit `revision`."""
    run = f"``{command}`` at commit {revision}"
    names = list(report["scores"])
    corners = " and ".join(f"{name} (the {corner['section']} section, {corner['vdd']:.1f} V, {corner['temp']:g} C)" for name, corner in report["corners"].items())
    first = next(iter(report["figures"].values()))
    lines = ["Same-bench comparison", "---------------------", ""]
    lines += paragraph(f"""Each compared cell and the kit's cells that make its rails are simulated
        side by side in one ngspice process a corner, at {corners}. Both sides
        have the same thresholds, delays at 50% of VDD and slews from 20% to 80%,
        and the same input, a straight ramp that takes 0.2 ns from 20% to 80%.
        The etchloop cells are the netlists that ``signoff extract`` writes from
        their layouts. The kit's cells are its published SPICE netlists, which
        the project keeps with its test fixtures. Those netlists carry no wiring,
        so the kit's figures are its pre-layout ones and never flatter etchloop,
        whose figures come from its extracted layouts.""")
    lines += paragraph("""The datasheet point drives each cell alone, with 10 fF on each output.
        The chain is six equal stages, each driving the next one's inputs and
        2 fF of wire on every output, and the fourth stage is measured. In a
        DCVSL chain both rails of a pair go to the next stage's pair, and each
        output is timed from the input of the pair that it follows, the edge
        that moves it. The other pair is held at the levels below, on both
        sides alike.""")
    rows = [["Cell", "Switching input and held input", "Kit cells"]]
    for name in names:
        arcs = "; ".join(arc_phrase(label) for label in first[name]["datasheet"]["arcs"])
        kits = ", ".join(f"``{rail.kit}`` for {rail.output}" for rail in RAILS[name])
        rows.append([f"``{short(name)}``", arcs, kits])
    lines += list_table("Compared cells and arcs", (20, 44, 36), rows)
    lines += paragraph("""A rail's delay is the mean of its rise and fall over these arcs. Energy
        is the charge drawn from the measured cell's own supply over one rise and
        one fall of each output, less its leakage over the same time, times VDD,
        and a cell's energy is its mean over the arcs. The leakage is the supply
        current of an operating point in the state that follows each edge. A DCVSL cell's energy and area are set against
        the sum of the two kit cells that make its rails, and the tie cell's area
        against ``conb_1``. Area is the width in each LEF's SIZE times 4.07 um.
        A ratio is etchloop's figure over the kit's, so a ratio below 1 beats
        the kit.""")
    lines += ["Ratios in the loop's form", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += paragraph("""The sizing loop and the sign-off rows score the chain. Each delay and
        energy ratio is the geometric mean of its tt and ss ratios, and a DCVSL
        cell's delay ratio is that of its slower rail.""")
    for bench, title in (("chain", "Chain"), ("datasheet", "Datasheet point")):
        rows = [["Cell", "Delay", "Y or X rail", "X_N rail", "Energy", "Area"]]
        for name in names:
            scored = report["scores"][name][bench]
            rails = [f"{value:.4f}" for value in scored["rail_delay"].values()]
            rails += [""] * (2 - len(rails))
            rows.append([f"``{short(name)}``", f"{scored['delay']:.4f}", *rails, f"{scored['energy']:.4f}", f"{report['areas'][name]['ratio']:.4f}"])
        rows += [[f"``{short(name)}``", "", "", "", "", f"{report['areas'][name]['ratio']:.4f}"] for name in TIES]
        lines += list_table(f"{title}, etchloop over kit, geometric mean of tt and ss ({run})", (20, 16, 16, 16, 16, 16), rows)
    lines += ["Figures at each corner", "~~~~~~~~~~~~~~~~~~~~~~", ""]
    for bench, title in (("chain", "Chain, fourth stage"), ("datasheet", "Datasheet point")):
        rows = [["Rail", "Corner", "etchloop (ps)", "Kit rail", "Kit (ps)", "Ratio"]]
        for name in names:
            for rail in RAILS[name]:
                for corner, parts in report["figures"].items():
                    own = parts[name][bench]["delay_ps"][rail.output]
                    kit = parts[kit_name(rail.kit)][bench]["delay_ps"][rail.kit_output]
                    rows.append([f"``{short(name)}`` {rail.output}", corner, f"{own:.1f}", f"``{rail.kit}`` {rail.kit_output}", f"{kit:.1f}", f"{own / kit:.4f}"])
        lines += list_table(f"{title}, delay ({run})", (22, 10, 16, 20, 14, 18), rows)
        rows = [["Cell", "Corner", "etchloop (fJ)", "Kit cells (fJ)", "Ratio"]]
        for name in names:
            for corner, parts in report["figures"].items():
                own = parts[name][bench]["energy_fj"]
                kits = [parts[kit_name(rail.kit)][bench]["energy_fj"] for rail in RAILS[name]]
                rows.append([f"``{short(name)}``", corner, f"{own:.1f}", " + ".join(f"{value:.1f}" for value in kits), f"{own / sum(kits):.4f}"])
        lines += list_table(f"{title}, energy ({run})", (22, 10, 20, 28, 20), rows)
    rows = [["Cell", "etchloop (um2)", "Kit cells", "Kit (um2)", "Ratio"]]
    for name, area in report["areas"].items():
        rows.append([
            f"``{short(name)}``",
            f"{area['etchloop_um2']:.4f}",
            ", ".join(f"``{short(kit)}``" for kit in area["kit_um2"]),
            " + ".join(f"{value:.4f}" for value in area["kit_um2"].values()),
            f"{area['ratio']:.4f}",
        ])
    lines += list_table(f"Area ({run})", (18, 18, 24, 22, 18), rows)
    return "\n".join(lines).rstrip() + "\n"


# command line

def extracted_netlists(names, root):
    found = {}
    for name in names:
        path = Path(root) / EXTRACTED / f"{name}.spice"
        if not path.is_file():
            raise CompareError(f"the extracted netlist {path} is missing; make extract writes it")
        found[name] = path
    return found


def signoff_setting(variable):
    value = os.environ.get(variable)
    if not value:
        raise CompareError(f"{variable} is not set; sign-off sets it for a command bench")
    return value


def write_report(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "samebench.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    return path


def bench(root, workers):
    """Sign-off's command bench: the compared cells of $SIGNOFF_NETLIST at tt and ss in $SIGNOFF_DIR, in the loop's form."""
    netlist = Path(signoff_setting("SIGNOFF_NETLIST"))
    folder = Path(signoff_setting("SIGNOFF_DIR"))
    report = compare(list(RAILS), {name: netlist for name in RAILS}, folder, root, workers)
    write_report(report, folder)
    return bench_lines(report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--bench", action="store_true", help="run as sign-off's command bench, on $SIGNOFF_NETLIST in $SIGNOFF_DIR")
    parser.add_argument("--cells", nargs="+", default=list(RAILS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--rst", help="also write the same-bench sections of the results document to this file")
    parser.add_argument("--commit", help="the commit that the sections name (default: git describe of the checkout)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.bench:
            print("\n".join(bench(args.root, args.workers)))
            return 0
        unknown = [name for name in args.cells if name not in RAILS]
        if unknown:
            raise CompareError(f"{', '.join(unknown)} is not a compared cell")
        root = Path(args.root)
        report = compare(args.cells, extracted_netlists(args.cells, root), root / args.out, root, args.workers)
        print("\n".join(table(report)))
        print(f"wrote {write_report(report, root / args.out)}")
        if args.rst:
            revision = args.commit or commit()
            path = Path(args.rst)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(sections(report, " ".join([PROGRAM, *argv]), revision))
            print(f"wrote {path}")
    except (CompareError, CheckError) as error:
        print(f"same-bench comparison failed: {error}", file=sys.stderr)
        return 1
    print(f"same-bench comparison took {time.monotonic() - started:.1f} s with {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
