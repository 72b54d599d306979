import re
from dataclasses import dataclass, field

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


class NetlistError(Exception):
    pass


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

    def port_nets(self):
        """Every net of the ports with its direction, a bus bit by bit as NAME[INDEX]."""
        nets = {}
        for name, (direction, bits) in self.ports.items():
            for net in [name] if bits is None else [f"{name}[{index}]" for index in range(bits[0], bits[1] + 1)]:
                nets[net] = direction
        return nets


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
            raise NetlistError(f"the netlist ends inside module {self.top}")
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
    return NetlistError(f"line {token.line} is not understood at {token.text!r}: {why}")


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
    """The one module of a structural netlist, as write_verilog writes it, its connections still references."""
    found = tokens(text)
    if not found:
        raise NetlistError("holds no module")
    cursor = Cursor(found, top)
    cursor.expect("module", "the netlist must open with its module")
    name = cursor.word("a module name")
    if name.text != top:
        raise NetlistError(f"module {name.text} is not the top module {top}")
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
    if not netlist.instances:
        raise NetlistError(f"module {top} holds no instance")
    return netlist


def net_name(netlist, reference):
    name = reference.name
    if name in netlist.wires:
        declared = netlist.wires[name]
    elif name in netlist.ports:
        declared = netlist.ports[name][1]
    else:
        raise NetlistError(f"line {reference.line}: net {name} is not declared")
    if declared is None:
        if reference.index is not None:
            raise NetlistError(f"line {reference.line}: net {name} is not a bus, yet bit {reference.index} is taken")
        return name
    if reference.index is None:
        raise NetlistError(f"line {reference.line}: bus {name} is connected whole to a single pin")
    if not declared[0] <= reference.index <= declared[1]:
        raise NetlistError(f"line {reference.line}: bit {reference.index} lies outside bus {name}[{declared[1]}:{declared[0]}]")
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
            raise NetlistError(f"{name} is declared as a port but is not in the header of module {netlist.top}")


def unique(instances):
    """The instances in their order, refusing a name given twice."""
    seen = set()
    for found in instances:
        if found.name in seen:
            raise NetlistError(f"line {found.line}: instance {found.name} is given twice")
        seen.add(found.name)
        yield found


def resolve(netlist, found):
    """The pins of one instance on net names, a bit of a bus as NAME[INDEX] and an empty connection as None."""
    return {pin: None if net is None else net_name(netlist, net) for pin, net in found.pins.items()}


def read(text, top):
    """Module `top` of a structural netlist, its header checked and every connection on a declared net."""
    netlist = parse(text, top)
    check_header(netlist)
    for found in unique(netlist.instances):
        found.pins = resolve(netlist, found)
    return netlist
