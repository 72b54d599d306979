import argparse
import sys
from dataclasses import dataclass

from etchloop.cells import cell_modules, ports
from etchloop.checks import read_text, verilog
from etchloop.checks.verilog import Instance, Netlist

PROGRAM = "python -m etchloop.checks.pairs"

FORMS = {
    1: "X and X_N of one cell",
    2: "HI and LO of one tie cell",
    3: "a net and its inverter",
    4: "declared ports",
    5: "equal followers of a complementary pair",
}

class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    pins: frozenset
    outputs: tuple
    pairs: tuple = ()
    rails: tuple = ()
    follower: tuple = None

    @property
    def inverter(self):
        return self.follower is not None and self.follower[2]


def role(name, module):
    """What the pair check needs of one cell, from its generator module."""
    functions = {output: text.replace(" ", "") for output, text in getattr(module, "FUNCTIONS", {}).items()}
    pairs = tuple(tuple(pair) for pair in getattr(module, "PAIRS", ()))
    rails = []
    # a cell with input pairs makes X and X_N, so a differential buffer joins by
    # declaring its input pair
    if pairs:
        if not {"X", "X_N"} <= set(module.OUTPUTS):
            raise CheckError(f"cell {name} has input pairs but no outputs X and X_N")
        rails.append(("X", "X_N", 1))
    constants = {text: output for output, text in functions.items() if text in ("0", "1")}
    if len(constants) == 2:
        rails.append((constants["1"], constants["0"], 2))
    follower = None
    if not pairs and len(module.INPUTS) == 1 and len(module.OUTPUTS) == 1:
        (source,), (output,) = module.INPUTS, module.OUTPUTS
        if functions.get(output) in (source, "!" + source):
            follower = (source, output, functions[output] != source)
    return Role(
        pins=frozenset(ports(module, name)),
        outputs=tuple(module.OUTPUTS),
        pairs=pairs,
        rails=tuple(rails),
        follower=follower,
    )


def roles(modules=None):
    modules = cell_modules() if modules is None else modules
    return {name: role(name, module) for name, module in modules.items()}


@dataclass(frozen=True)
class Driver:
    instance: Instance = None
    pin: str = None
    port: str = None

    def __str__(self):
        if self.port:
            return "a top-level input"
        return f"{self.pin} of {self.instance.name} ({self.instance.cell})"


@dataclass
class Design:
    netlist: Netlist
    roles: dict
    drivers: dict
    inputs: set


def connect(netlist, table):
    """Nets resolved on every pin, one driver a net, every DCVSL input connected."""
    verilog.check_header(netlist)
    drivers = {}

    def drive(net, driver):
        if net in drivers:
            raise CheckError(f"net {net} has two drivers, {drivers[net]} and {driver}")
        drivers[net] = driver

    inputs = set()
    for net, direction in netlist.port_nets().items():
        if direction == "input":
            inputs.add(net)
            drive(net, Driver(port=net))
    for found in verilog.unique(netlist.instances):
        cell = table.get(found.cell)
        if cell is None:
            raise CheckError(f"line {found.line}: cell {found.cell} of instance {found.name} is not a cell of etchloop.cells")
        for pin in found.pins:
            if pin not in cell.pins:
                raise CheckError(f"line {found.line}: cell {found.cell} has no pin {pin}, which instance {found.name} connects")
        found.pins = verilog.resolve(netlist, found)
        for pin in cell.outputs:
            if found.pins.get(pin) is not None:
                drive(found.pins[pin], Driver(found, pin))
        for pair in cell.pairs:
            for pin in pair:
                if found.pins.get(pin) is None:
                    raise CheckError(f"line {found.line}: DCVSL input {pin} of {found.name} ({found.cell}) is unconnected")
    return Design(netlist, table, drivers, inputs)


@dataclass(frozen=True)
class Verdict:
    form: int
    why: str = ""


def describe(design, net):
    driver = design.drivers.get(net)
    return f"{net} has no driver" if driver is None else f"{net} is {driver}"


def unrelated(design, first, second):
    if first in design.inputs and second in design.inputs:
        return f"{first} and {second} are top-level inputs that no --pair declares"
    return f"{describe(design, first)}, {describe(design, second)}"


def direct(design, first, second, declared):
    """The form 1 to 4 by which two nets are complementary, or 0."""
    one, other = design.drivers.get(first), design.drivers.get(second)
    # forms 1 and 2
    if one and other and one.instance is not None and one.instance is other.instance:
        for true, complement, form in design.roles[one.instance.cell].rails:
            if {one.pin, other.pin} == {true, complement}:
                return form
    # form 3
    for net, driver in ((first, other), (second, one)):
        if driver and driver.instance is not None and design.roles[driver.instance.cell].inverter:
            if driver.instance.pins.get(design.roles[driver.instance.cell].follower[0]) == net:
                return 3
    # form 4
    if frozenset((first, second)) in declared:
        return 4
    return 0


def followed(design, first, second):
    """The cell and input nets of two equal buffers or inverters that drive the two nets, or None."""
    one, other = design.drivers.get(first), design.drivers.get(second)
    if not (one and other and one.instance is not None and other.instance is not None):
        return None
    if one.instance.cell != other.instance.cell or design.roles[one.instance.cell].follower is None:
        return None
    source = design.roles[one.instance.cell].follower[0]
    return one.instance.cell, (one.instance.pins.get(source), other.instance.pins.get(source))


def judge(design, first, second, declared):
    """The form by which two nets are complementary, or why they are not."""
    # form 5 walks back through equal followers to a pair that a direct form accepts
    nets, steps, seen = (first, second), [], set()
    while True:
        if nets[0] == nets[1]:
            why = f"one net, {nets[0]}, is on both pins"
            break
        form = direct(design, *nets, declared)
        if form:
            return Verdict(5 if steps else form)
        found = followed(design, *nets)
        if found is None:
            why = unrelated(design, *nets)
            break
        cell, sources = found
        shown = f"{nets[0]} and {nets[1]} are outputs of two {cell}"
        if None in sources:
            why = f"{shown}, one with its input unconnected"
            break
        if frozenset(nets) in seen:
            why = f"{shown} in a loop of followers"
            break
        seen.add(frozenset(nets))
        steps.append(f"{shown}, driven by {sources[0]} and {sources[1]}, which are not complementary")
        nets = sources
    return Verdict(0, ": ".join(steps + [why]))


def declared_pairs(design, given):
    found = set()
    for text in given:
        names = [name.strip() for name in text.split(",")]
        if len(names) != 2 or not all(names):
            raise CheckError(f"--pair {text!r} is not two port names P,P_N")
        for name in names:
            if name not in design.inputs:
                raise CheckError(f"--pair {text!r} names {name}, which is not an input port of {design.netlist.top}")
        if names[0] == names[1]:
            raise CheckError(f"--pair {text!r} names one port twice")
        found.add(frozenset(names))
    return found


@dataclass(frozen=True)
class Finding:
    instance: Instance
    pins: tuple
    nets: tuple
    verdict: Verdict

    def __str__(self):
        pins, nets = ", ".join(self.pins), ", ".join(self.nets)
        return f"{self.instance.name} ({self.instance.cell}) {pins} on {nets}: FAIL, {self.verdict.why}"


def check(path, top, given=(), table=None):
    """Every DCVSL input pair of the netlist at `path`, with its verdict."""
    text = read_text(path, "netlist", CheckError)
    try:
        design = connect(verilog.parse(text, top), roles() if table is None else table)
    except verilog.NetlistError as error:
        raise CheckError(str(error)) from None
    declared = declared_pairs(design, given)
    findings = []
    for found in design.netlist.instances:
        for pins in design.roles[found.cell].pairs:
            nets = tuple(found.pins[pin] for pin in pins)
            findings.append(Finding(found, pins, nets, judge(design, *nets, declared)))
    if not findings:
        raise CheckError(f"module {top} has no DCVSL input pair to judge")
    return findings


def summary(findings):
    counts = ", ".join(f"{sum(f.verdict.form == form for f in findings)} by form {form} ({text})" for form, text in FORMS.items())
    failed = sum(not f.verdict.form for f in findings)
    return f"{len(findings)} pairs judged, accepted {counts}, {failed} failed"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--pair", action="append", default=[], metavar="P,P_N",
                        help="two input ports that carry a complementary pair, repeated for each pair")
    args = parser.parse_args(argv)
    try:
        findings = check(args.netlist, args.top, args.pair)
    except CheckError as error:
        print(f"{args.netlist}: FAIL, {error}")
        return 1
    failed = [finding for finding in findings if not finding.verdict.form]
    for finding in failed:
        print(finding)
    print(f"{args.netlist}: {summary(findings)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
