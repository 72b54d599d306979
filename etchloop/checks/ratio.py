import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from etchloop import spice
from etchloop.cells import dand2, dxor2
from etchloop.checks import read_text
from etchloop.pcell import MODELS

CELLS = {name: module for module in (dand2, dxor2) for name in module.NAMES}

# each internal node, the output its inverter drives, and the node on its load's gate
NODES = {"node_x": ("X", "node_x_n"), "node_x_n": ("X_N", "node_x")}
SUPPLY = "VPWR"
RAILS = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}

# the unit devices of the corner table in the architecture, |Vgs| = |Vds| = vdd
UNIT_DEVICES = f"""
vunit_n vdd unit_n 0
xunit_n unit_n vdd 0 0 {MODELS['n']} w=1 l=0.5
vunit_p unit_p 0 0
xunit_p unit_p 0 vdd vdd {MODELS['p']} w=1 l=0.5
"""

ENVIRONMENT = {
    "netlist": "SIGNOFF_NETLIST",
    "header": "SIGNOFF_HEADER",
    "folder": "SIGNOFF_DIR",
    "vdd": "SIGNOFF_VDD",
}

VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")


class BenchError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    vector: tuple

    def label(self):
        inputs = "_".join(f"{name.lower()}{level}" for name, level in self.vector)
        return f"{self.cell}_{self.node}_{inputs}"

    def words(self):
        return " ".join(f"{name} {level}" for name, level in self.vector)


def read(path, what):
    if not path:
        raise BenchError(f"no {what} given")
    return read_text(path, what, BenchError)


def unparsed(number, line, why):
    return BenchError(f"line {number} is not understood ({why}): {line.strip()}")


def element(number, line):
    words = line.split()
    head = words[0][0].lower()
    if head == "x":
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            raise unparsed(number, line, "a device needs drain, gate, source, bulk and model")
        if any(word.count("=") != 1 or word.startswith("=") for word in words[6:]):
            raise unparsed(number, line, "parameters must be name=value")
        return words
    if head in "cr":
        if len(words) != 4 or not VALUE.match(words[3]):
            raise unparsed(number, line, "two nets and a value")
        return words
    raise unparsed(number, line, "only devices, capacitors and resistors are expected")


def subcircuits(text):
    """Every .subckt of a flat netlist, with its port order and element lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise unparsed(number, line, "continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    found = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise unparsed(number, line, f"inside .subckt {current.name}")
            if len(words) < 2:
                raise unparsed(number, line, ".subckt without a name")
            current = Subcircuit(words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise unparsed(number, line, ".ends outside a .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise unparsed(number, line, f"closes {words[1]}, not {current.name}")
            if current.name in found:
                raise unparsed(number, line, f".subckt {current.name} given twice")
            found[current.name] = current
            current = None
        elif current is None:
            raise unparsed(number, line, "outside a .subckt")
        else:
            current.elements.append(element(number, line))
    if current is not None:
        raise BenchError(f"the file ends inside .subckt {current.name}")
    return found


def load_net(node):
    return f"{node}_load"


def split(cell):
    """The cell with each load's drain on a net of its own, the nodes and those nets as extra ports."""
    nets = set(cell.ports)
    for words in cell.elements:
        nets.update(words[1:5] if words[0][0].lower() == "x" else words[1:3])
    elements = [list(words) for words in cell.elements]
    for node in NODES:
        if node not in nets:
            raise BenchError(f"{cell.name} has no net {node}")
        if node in cell.ports:
            raise BenchError(f"{cell.name} has {node} as a port, where an internal node is expected")
        if load_net(node) in nets:
            raise BenchError(f"{cell.name} already has a net {load_net(node)}")
    for node, (_, gate) in NODES.items():
        loads = 0
        # Magic may write a device's source before its drain
        for words in elements:
            if words[0][0].lower() != "x" or words[5] != MODELS["p"] or words[2] != gate:
                continue
            if {words[1], words[3]} != {node, SUPPLY}:
                continue
            end = 1 if words[1] == node else 3
            words[end] = load_net(node)
            loads += 1
        if not loads:
            raise BenchError(f"{cell.name} has no load on {node} ({MODELS['p']} from {SUPPLY} with its gate on {gate})")
    extra = list(NODES) + [load_net(node) for node in NODES]
    lines = [f".subckt ratio__{cell.name} {' '.join(cell.ports + extra)}"]
    lines += [" ".join(words) for words in elements]
    lines.append(".ends")
    return "\n".join(lines), cell.ports + extra


def evaluate(expression, levels):
    # the cells' functions use ! & ^ | on single bits, as their Verilog views do
    if not set(expression) <= set("!&^|() ") | set("".join(levels)):
        raise BenchError(f"function {expression!r} uses more than the inputs and ! & ^ |")
    try:
        return eval(expression.replace("!", "~"), {"__builtins__": {}}, dict(levels)) & 1
    except (NameError, SyntaxError) as error:
        raise BenchError(f"function {expression!r} cannot be read: {error}") from None


def cases(name, module):
    """Every legal vector that turns a node's tree on, for both nodes."""
    found = []
    for levels in product((1, 0), repeat=len(module.PAIRS)):
        vector = tuple((true, level) for (true, _), level in zip(module.PAIRS, levels))
        inputs = {}
        for (true, complement), level in zip(module.PAIRS, levels):
            inputs[true], inputs[complement] = level, 1 - level
        for node, (output, _) in NODES.items():
            # a node's tree is on when the inverter it drives gives a 1
            if evaluate(module.FUNCTIONS[output], inputs):
                found.append((Case(name, node, vector), inputs))
    return found


def module_of(name, modules=None):
    """The cell module of a subcircuit: a DCVSL cell by its own name, or a candidate by the sizing loop's map."""
    module = (modules or {}).get(name) or CELLS.get(name)
    if module is None:
        raise BenchError(f"{name} is not a DCVSL cell of etchloop.cells")
    return module


def deck(header, cells, names, vdd, modules=None):
    lines = [f'.include "{header}"', f"vsupply vdd 0 {vdd!r}", f"vmid mid 0 {vdd / 2!r}"]
    lines += UNIT_DEVICES.strip().splitlines()
    measured = []
    for name in names:
        module = module_of(name, modules)
        if name not in cells:
            raise BenchError(f"the netlist has no .subckt {name}")
        text, ports = split(cells[name])
        lines.append(text)
        for case, inputs in cases(name, module):
            index = len(measured)
            other = NODES[case.node][1]
            nets = dict(RAILS)
            nets.update({port: ("vdd" if level else "0") for port, level in inputs.items()})
            nets.update({case.node: f"node_{index}", load_net(case.node): f"load_{index}"})
            # the other node holds the load's gate low and takes its own load's current
            nets.update({other: f"gate_{index}", load_net(other): f"gate_{index}"})
            for port in ports:
                nets.setdefault(port, f"{port.lower()}_{index}")
            lines.append(f"xcase_{index} {' '.join(nets[port] for port in ports)} ratio__{name}")
            lines.append(f"vtree_{index} mid node_{index} 0")
            lines.append(f"vload_{index} load_{index} mid 0")
            lines.append(f"vgate_{index} gate_{index} 0 0")
            measured.append(case)
    control = ["op", "let nfet = i(vunit_n)", "let pfet = i(vunit_p)", "print nfet", "print pfet"]
    for index in range(len(measured)):
        control += [f"let tree_{index} = i(vtree_{index})", f"let load_{index} = i(vload_{index})"]
        control += [f"print tree_{index}", f"print load_{index}"]
    return spice.deck("\n".join(lines), "\n".join(control), title="ratio bench"), measured


def ratios(measured, found):
    """Tree over load current of every case, from the printed figures."""
    result = {}
    for index, case in enumerate(measured):
        try:
            tree, load = found[f"tree_{index}"], found[f"load_{index}"]
        except KeyError as error:
            raise BenchError(error.args[0]) from None
        if load <= 0:
            raise BenchError(f"{case.cell} {case.node} at {case.words()}: the load carries {load:.3g} A, not a current into the node")
        result[case] = tree / load
    return result


def least(values):
    """The case with the least ratio, and that ratio."""
    if not values:
        raise BenchError("no case was measured")
    case = min(values, key=values.get)
    return case, values[case]


def report(names, values, found):
    lines = []
    for key in ("nfet", "pfet"):
        try:
            lines.append(f"{key}_unit_ua = {found[key] * 1e6:.4g}")
        except KeyError as error:
            raise BenchError(error.args[0]) from None
    for name in names:
        own = {case: value for case, value in values.items() if case.cell == name}
        for case, value in own.items():
            lines.append(f"{case.label()} = {value:.5g}")
        case, value = least(own)
        lines.append(f"{name}_margin = {value:.5g}")
        lines.append(f"{name} least at {case.node}, {case.words()}")
    return lines


def simulate(names, cells, header, folder, vdd, modules=None):
    text, measured = deck(header, cells, names, vdd, modules)
    try:
        output = spice.run(text, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    try:
        found = spice.figures(output)
    except ValueError as error:
        raise BenchError(f"ngspice output in {folder}: {error}") from None
    return ratios(measured, found), found


def measure(names, cells, header, folder, vdd):
    values, found = simulate(names, cells, header, folder, vdd)
    return report(names, values, found)


def least_margins(names, cells, header, folder, vdd, modules=None):
    """Each subcircuit's least case and ratio, for the sizing loop."""
    values, _ = simulate(names, cells, header, folder, vdd, modules)
    return {name: least({case: value for case, value in values.items() if case.cell == name}) for name in names}


def setting(args, key):
    value = getattr(args, key)
    if value is None:
        value = os.environ.get(ENVIRONMENT[key])
    if not value:
        raise BenchError(f"{ENVIRONMENT[key]} is not set and --{key} is not given")
    return value


def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{what} {text!r} is not a positive number")
    return value


def arguments(program, argv):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("cells", nargs="*")
    for key, variable in ENVIRONMENT.items():
        parser.add_argument(f"--{key}", help=f"default ${variable}")
    return parser.parse_args(argv)


def bench_inputs(args):
    """The cells, header, subcircuits, run folder and supply of one command bench run."""
    names = list(dict.fromkeys(args.cells)) or sorted(CELLS)
    header = setting(args, "header")
    read(header, "header")
    netlist = setting(args, "netlist")
    text = read(netlist, "netlist")
    try:
        cells = subcircuits(text)
    except BenchError as error:
        raise BenchError(f"{netlist}: {error}") from None
    folder = setting(args, "folder")
    vdd = positive(setting(args, "vdd"), "supply")
    return names, Path(header).resolve(), cells, folder, vdd


def run_command(program, bench, measured, argv):
    """One command bench run on the DCVSL cells: its figures on stdout, or its failure on stderr and exit 1."""
    args = arguments(program, argv)
    try:
        names, header, cells, folder, vdd = bench_inputs(args)
        lines = measured(names, cells, header, folder, vdd)
    except (BenchError, spice.SpiceError) as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run_command("python3 -m etchloop.checks.ratio", "ratio", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
