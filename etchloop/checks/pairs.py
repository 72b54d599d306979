import argparse
import re
import sys
from dataclasses import dataclass, field

from etchloop.cells import cell_modules, ports
from etchloop.checks import read_text

PROGRAM = "python -m etchloop.checks.pairs"

FORMS = {
    1: "X and X_N of one cell",
    2: "HI and LO of one tie cell",
    3: "a net and its inverter",
    4: "declared ports",
    5: "equal followers of a complementary pair",
}

DIRECTIONS = ("input", "output", "inout")
# statements that a structural netlist from write_verilog never holds
KEYWORDS = {
    "module", "assign", "reg", "tri", "wand", "wor", "supply0", "supply1", "parameter", "localparam",
    "defparam", "always", "initial", "generate", "genvar", "function", "task", "specify", "primitive",
}

TOKEN = re.compile(
    r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)"
    r"|(?P<word>[A-Za-z_][A-Za-z0-9_$]*|\\\S+)|(?P<number>\d+)|(?P<mark>[()\[\];,.:])|(?P<other>.)",
    re.S,
)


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
class Token:
    text: str
    kind: str
    line: int


@dataclass
class Reference:
    name: str
    index: int
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    top: str
    header: list
    ports: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def tokens(text):
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            found.append(Token(match.group(), kind, line))
        line += match.group().count("\n")
    return found


class Cursor:
    def __init__(self, found, top):
        self.found = found
        self.place = 0
        self.top = top

    def done(self):
        return self.place >= len(self.found)

    def peek(self):
        if self.done():
            raise CheckError(f"the netlist ends inside module {self.top}")
        return self.found[self.place]

    def next(self):
        token = self.peek()
        self.place += 1
        return token

    def take(self, text):
        if not self.done() and self.found[self.place].text == text:
            self.place += 1
            return True
        return False

    def expect(self, text, why=None):
        token = self.next()
        if token.text != text:
            raise unread(token, why or f"{text!r} expected")
        return token

    def word(self, what):
        token = self.next()
        if token.kind != "word":
            raise unread(token, f"{what} expected")
        return token

    def number(self):
        token = self.next()
        if token.kind != "number":
            raise unread(token, "a bit number expected")
        return int(token.text)


def unread(token, why):
    return CheckError(f"line {token.line} is not understood at {token.text!r}: {why}")


def bus_range(cursor):
    if not cursor.take("["):
        return None
    first = cursor.number()
    cursor.expect(":")
    last = cursor.number()
    cursor.expect("]")
    return min(first, last), max(first, last)


def names(cursor):
    found = [cursor.word("a name")]
    while cursor.take(","):
        found.append(cursor.word("a name"))
    cursor.expect(";", "',' or ';' expected")
    return found


def declare(cursor, netlist, kind):
    bits = bus_range(cursor)
    for token in names(cursor):
        name = token.text
        if kind in DIRECTIONS:
            if name in netlist.ports or name in netlist.wires:
                raise unread(token, f"{name} is declared twice")
            netlist.ports[name] = (kind, bits)
        else:
            # a wire may repeat a port of the same width, as Verilog allows
            if name in netlist.wires or (name in netlist.ports and netlist.ports[name][1] != bits):
                raise unread(token, f"{name} is declared twice")
            netlist.wires[name] = bits


def reference(cursor):
    token = cursor.word("a net")
    index = None
    if cursor.take("["):
        index = cursor.number()
        cursor.expect("]")
    return Reference(token.text, index, token.line)


def instance(cursor, netlist, cell):
    name = cursor.word("an instance name")
    found = Instance(cell.text, name.text, cell.line)
    cursor.expect("(", "'(' expected after the instance name")
    if cursor.take(")"):
        cursor.expect(";")
        netlist.instances.append(found)
        return
    while True:
        mark = cursor.next()
        if mark.text != ".":
            raise unread(mark, "a named connection .PIN(net) expected, positional connections are not read")
        pin = cursor.word("a pin name")
        if pin.text in found.pins:
            raise unread(pin, f"pin {pin.text} of {name.text} is connected twice")
        cursor.expect("(")
        found.pins[pin.text] = None if cursor.take(")") else reference(cursor)
        if found.pins[pin.text] is not None:
            cursor.expect(")")
        if cursor.take(")"):
            break
        cursor.expect(",", "',' or ')' expected")
    cursor.expect(";")
    netlist.instances.append(found)


def parse(text, top):
    """The one module of a structural netlist, as write_verilog writes it."""
    found = tokens(text)
    if not found:
        raise CheckError("holds no module")
    cursor = Cursor(found, top)
    cursor.expect("module", "the netlist must open with its module")
    name = cursor.word("a module name")
    if name.text != top:
        raise CheckError(f"module {name.text} is not the top module {top}")
    header = []
    if cursor.take("(") and not cursor.take(")"):
        while True:
            header.append(cursor.word("a port name"))
            if cursor.take(")"):
                break
            cursor.expect(",", "',' or ')' expected")
    cursor.expect(";")
    netlist = Netlist(top, header)
    while True:
        word = cursor.word("a declaration, an instance or endmodule")
        if word.text == "endmodule":
            break
        if word.text in DIRECTIONS or word.text == "wire":
            declare(cursor, netlist, word.text)
        elif word.text in KEYWORDS:
            raise unread(word, f"{word.text} is not read in a structural netlist")
        else:
            instance(cursor, netlist, word)
    if not cursor.done():
        raise unread(cursor.peek(), f"only the module {top} is read, and text follows its endmodule")
    return netlist


def net_name(netlist, reference):
    name = reference.name
    if name in netlist.wires:
        declared = netlist.wires[name]
    elif name in netlist.ports:
        declared = netlist.ports[name][1]
    else:
        raise CheckError(f"line {reference.line}: net {name} is not declared")
    if declared is None:
        if reference.index is not None:
            raise CheckError(f"line {reference.line}: net {name} is not a bus, yet bit {reference.index} is taken")
        return name
    if reference.index is None:
        raise CheckError(f"line {reference.line}: bus {name} is connected whole to a single pin")
    if not declared[0] <= reference.index <= declared[1]:
        raise CheckError(f"line {reference.line}: bit {reference.index} lies outside bus {name}[{declared[1]}:{declared[0]}]")
    return f"{name}[{reference.index}]"


def check_header(netlist):
    listed = [token.text for token in netlist.header]
    for token in netlist.header:
        if listed.count(token.text) > 1:
            raise unread(token, f"port {token.text} is listed twice")
        if token.text not in netlist.ports:
            raise unread(token, f"port {token.text} has no input, output or inout declaration")
    for name in netlist.ports:
        if name not in listed:
            raise CheckError(f"{name} is declared as a port but is not in the header of module {netlist.top}")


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
    check_header(netlist)
    drivers = {}

    def drive(net, driver):
        if net in drivers:
            raise CheckError(f"net {net} has two drivers, {drivers[net]} and {driver}")
        drivers[net] = driver

    inputs = set()
    for name, (direction, bits) in netlist.ports.items():
        if direction != "input":
            continue
        for net in [name] if bits is None else [f"{name}[{index}]" for index in range(bits[0], bits[1] + 1)]:
            inputs.add(net)
            drive(net, Driver(port=net))
    seen = set()
    for found in netlist.instances:
        if found.name in seen:
            raise CheckError(f"line {found.line}: instance {found.name} is given twice")
        seen.add(found.name)
        cell = table.get(found.cell)
        if cell is None:
            raise CheckError(f"line {found.line}: cell {found.cell} of instance {found.name} is not a cell of etchloop.cells")
        for pin in found.pins:
            if pin not in cell.pins:
                raise CheckError(f"line {found.line}: cell {found.cell} has no pin {pin}, which instance {found.name} connects")
        # references give way to net names, a bit of a bus as NAME[INDEX]
        found.pins = {pin: None if net is None else net_name(netlist, net) for pin, net in found.pins.items()}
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
    design = connect(parse(text, top), roles() if table is None else table)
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
