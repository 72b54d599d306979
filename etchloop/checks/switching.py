import math
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from etchloop import spice
from etchloop.cells import SUPPLIES
from etchloop.checks.ratio import CELLS, BenchError, evaluate, run_command
from etchloop.compare import DATASHEET_LOAD, RAMP

# every output must lie within BOUND of VDD of its rail DEADLINE after its input ramp starts
BOUND = 0.1
DEADLINE = 5e-9
# Each transition has a slot of twice the deadline, so that a cell that
# passes has settled before the next transition starts.
SLOT = 10e-9
START = 1e-9
# A reading on a moving edge at a step of at most 10 ps lay within 1.1 mV of
# one at 2 ps. Steps of 20 ps and 100 ps moved it by 2.5 mV and 72 mV.
STEP = 10e-12
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Transition:
    before: tuple
    after: tuple

    def label(self):
        return "_to_".join("_".join(f"{name.lower()}{level}" for name, level in state) for state in (self.before, self.after))

    def words(self):
        return " to ".join(" ".join(f"{name} {level}" for name, level in state) for state in (self.before, self.after))


@dataclass
class Result:
    ok: bool
    margin_v: float
    worst: Transition
    output: str
    margins: dict = field(default_factory=dict)


def pairs(name, module):
    """The module's input pairs, refused unless they cover its inputs exactly once."""
    listed = [pin for pair in module.PAIRS for pin in pair]
    if sorted(listed) != sorted(module.INPUTS):
        raise BenchError(f"{name}: the pairs {module.PAIRS} do not cover the inputs {', '.join(module.INPUTS)} once each")
    return [tuple(pair) for pair in module.PAIRS]


def states(name, module):
    """Every legal state, as the level of each pair's true input."""
    trues = [true for true, _ in pairs(name, module)]
    return [tuple(zip(trues, levels)) for levels in product((1, 0), repeat=len(trues))]


def levels(name, module, state):
    """The level of every input pin in a legal state."""
    found = {}
    for (true, complement), (pin, level) in zip(pairs(name, module), state):
        if pin != true or level not in (0, 1):
            raise BenchError(f"{name}: {state} is not a state of the pairs {module.PAIRS}")
        found[true], found[complement] = level, 1 - level
    return found


def transitions(name, module):
    found = states(name, module)
    return [Transition(before, after) for before in found for after in found if before != after]


def sequence(name, module):
    """Every transition once, in an order that ends each where the next starts.

    The complete directed graph on the legal states has as many edges into
    every state as out of it, so Hierholzer's walk from the first state
    covers it in one closed circuit.
    """
    found = states(name, module)
    if len(found) < 2:
        raise BenchError(f"{name} has fewer than two legal states")
    unused = {state: [other for other in found if other != state] for state in found}
    stack, circuit = [found[0]], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [Transition(before, after) for before, after in zip(circuit, circuit[1:])]


def begins(index):
    return START + index * SLOT


def waves(name, module, order, vdd):
    """Time and level of every input's ramps over the sequence, both rails of a pair on the same edge."""
    first = levels(name, module, order[0].before)
    found = {pin: [(0.0, first[pin] * vdd)] for pin in module.INPUTS}
    for index, transition in enumerate(order):
        if index and transition.before != order[index - 1].after:
            raise BenchError(f"{name}: transition {index} starts at {transition.before}, not where the one before ended")
        old, new = levels(name, module, transition.before), levels(name, module, transition.after)
        for pin, points in found.items():
            points.append((begins(index), old[pin] * vdd))
            points.append((begins(index) + RAMP, new[pin] * vdd))
    return found


def seconds(value):
    return f"{value:.12g}"


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {volts!r}" for time, volts in points) + ")"


def expected(name, module, state):
    """The level of each output in a state, from the cell's functions."""
    inputs = levels(name, module, state)
    return {output: evaluate(module.FUNCTIONS[output], inputs) for output in module.OUTPUTS}


def deck(names, cells, header, vdd, modules=None, deadline=DEADLINE):
    """The transient of every named cell over its whole sequence, and what each printed figure stands for.

    The plan maps each name to a list of (transition, {output: (figure, level)})
    in the order the cell runs them. Each figure is the output's level
    `deadline` after its transition's input ramp starts.
    """
    if not (0 < deadline < SLOT):
        raise BenchError(f"a deadline of {deadline!r} s lies outside the slot of {SLOT!r} s")
    if not names:
        raise BenchError("no cell to measure")
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"supply {vdd!r} is not a positive number of volts")
    modules = CELLS if modules is None else modules
    # ngspice reads a relative include from the run folder
    lines = [f'.include "{Path(header).resolve()}"', f"vsupply vdd 0 {vdd!r}"]
    subcircuit_lines, instance_lines, control = [], [], []
    driven, plan, stop = {}, {}, 0.0
    for index, name in enumerate(names):
        if name in plan:
            raise BenchError(f"{name} is named twice")
        if name not in modules:
            raise BenchError(f"{name} has no cell module" if modules is not CELLS else f"{name} is not a DCVSL cell of etchloop.cells")
        if name not in cells:
            raise BenchError(f"the netlist has no .subckt {name}")
        module, cell = modules[name], cells[name]
        missing = [pin for pin in list(module.INPUTS) + list(module.OUTPUTS) + SUPPLIES if pin not in cell.ports]
        if missing:
            raise BenchError(f"{name} in the netlist lacks the ports {', '.join(missing)}")

        # inputs, one set of sources for every cell of a module
        if module not in driven:
            group = len(driven)
            order = sequence(name, module)
            for pin, points in waves(name, module, order, vdd).items():
                lines.append(f"vin_{group}_{pin.lower()} in_{group}_{pin.lower()} 0 {pwl(points)}")
            driven[module] = group, order
            stop = max(stop, begins(len(order)))
        group, order = driven[module]

        # the cell, each output into the datasheet load
        nets = dict(RAILS)
        nets.update({pin: f"in_{group}_{pin.lower()}" for pin in module.INPUTS})
        nets.update({pin: f"out_{index}_{pin.lower()}" for pin in module.OUTPUTS})
        unknown = [port for port in cell.ports if port not in nets]
        if unknown:
            raise BenchError(f"{name} in the netlist has ports the bench does not know: {', '.join(unknown)}")
        subcircuit_lines.append(f".subckt {name} {' '.join(cell.ports)}")
        subcircuit_lines += [" ".join(words) for words in cell.elements]
        subcircuit_lines.append(f".ends {name}")
        instance_lines.append(f"xcell_{index} {' '.join(nets[port] for port in cell.ports)} {name}")
        instance_lines += [f"cload_{index}_{pin.lower()} out_{index}_{pin.lower()} 0 {DATASHEET_LOAD!r}" for pin in module.OUTPUTS]

        # one reading of each output a deadline after each ramp starts
        plan[name] = []
        for slot, transition in enumerate(order):
            figures = {}
            for output, level in expected(name, module, transition.after).items():
                figure = f"level_{index}_{slot}_{output.lower()}"
                control.append(f"meas tran {figure} find v(out_{index}_{output.lower()}) at={seconds(begins(slot) + deadline)}")
                figures[output] = figure, level
            plan[name].append((transition, figures))
    body = "\n".join(lines + subcircuit_lines + instance_lines)
    run = f"tran {seconds(STEP)} {seconds(stop)} 0 {seconds(STEP)}"
    return spice.deck(body, run, "\n".join(control), title="switching bench"), plan


def inside(volts, level, vdd):
    """How far an output lies inside the band of BOUND times VDD about its rail, in V; negative outside."""
    return BOUND * vdd - abs(volts - level * vdd)


def worst(margins):
    """The transition with the least margin, and that margin."""
    if not margins:
        raise BenchError("no transition was measured")
    transition = min(margins, key=margins.get)
    return transition, margins[transition]


def results(plan, found, vdd):
    """Each cell's result from the printed levels."""
    judged = {}
    for name, readings in plan.items():
        margins, outputs = {}, {}
        for transition, figures in readings:
            by_output = {}
            for output, (figure, level) in figures.items():
                try:
                    by_output[output] = inside(found[figure], level, vdd)
                except KeyError as error:
                    raise BenchError(f"{name} at {transition.words()}: {error.args[0]}") from None
            outputs[transition] = min(by_output, key=by_output.get)
            margins[transition] = by_output[outputs[transition]]
        transition, margin = worst(margins)
        judged[name] = Result(margin >= 0, margin, transition, outputs[transition], margins)
    return judged


def report(names, judged):
    lines = []
    for name in names:
        result = judged[name]
        for transition, margin in result.margins.items():
            lines.append(f"{name}_{transition.label()}_margin_v = {margin:.5g}")
        lines.append(f"{name}_switch_margin_v = {result.margin_v:.5g}")
        lines.append(f"{name}_fs_switch_ok = {int(result.ok)}")
        lines.append(f"{name} worst at {result.worst.words()}, {result.output}")
    return lines


def check(names, cells, header, folder, vdd, modules=None):
    """{name: Result} for every named cell, from one ngspice process.

    Raises BenchError or spice.SpiceError when the deck cannot be written,
    run or read. A transition that misses its bound is a result, not an error.
    """
    text, plan = deck(names, cells, header, vdd, modules)
    output = spice.run(text, folder)
    try:
        found = spice.figures(output)
    except ValueError as error:
        raise BenchError(f"ngspice output in {folder}: {error}") from None
    return results(plan, found, vdd)


def measure(names, cells, header, folder, vdd, modules=None):
    return report(names, check(names, cells, header, folder, vdd, modules))


def main(argv=None):
    return run_command("python3 -m etchloop.checks.switching", "switching", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
