import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import liberty.parser

from etchloop import spice
from etchloop.cells import cell_modules
from etchloop.characterise import CharacteriseError, read_corners
from etchloop.checks import read_text, verilog
from etchloop.checks.ratio import BenchError, evaluate, subcircuits

# simulated and timed delay of the two stages may differ by this share of the timed one
BOUND = 0.10
STAGES = 2

# the start ramp leaves its level at FIRST, and the run goes on for RUN_SHARE
# times the two stages' timed delay after the ramp, or SHORTEST_RUN
FIRST = 1e-9
RUN_SHARE = 10
SHORTEST_RUN = 5e-9
STEP = 2e-12

SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
SPEF_TOLERANCE = 1e-4
WAVEFORM_TOLERANCE = 1e-3


class OpinionError(Exception):
    pass


# the routed nets' capacitance

def spef_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise OpinionError(f"{where}: {word} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise OpinionError(f"{where}: {word} is not a capacitance")
    return value


def read_spef(path):
    """The total capacitance in F of every net of a SPEF file, ground and coupling lumped.

    The sum of a net's *CAP lines must match the total on its *D_NET line.
    """
    text = read_text(path, "SPEF", OpinionError)
    names = {}
    totals = {}
    unit = None
    header = None
    net = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words or words[0].startswith("//"):
            continue
        head = words[0]
        if net is None:
            if head == "*D_NET":
                if len(words) != 3:
                    raise OpinionError(f"{where}: a *D_NET line holds a name and a total: {line.strip()}")
                name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
                if words[1].startswith("*") and words[1] not in names:
                    raise OpinionError(f"{where}: {words[1]} is not in the name map")
                if name in totals:
                    raise OpinionError(f"{where}: net {name} is given twice")
                net = {"name": name, "total": spef_number(words[2], where), "sum": 0.0, "section": None, "caps": 0}
            elif head == "*C_UNIT":
                if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                    raise OpinionError(f"{where}: the capacitance unit is not understood: {line.strip()}")
                unit = spef_number(words[1], where) * SPEF_UNITS[words[2].upper()]
            elif re.fullmatch(r"\*\d+", head) and header == "*NAME_MAP":
                if len(words) != 2:
                    raise OpinionError(f"{where}: a name map line holds an index and a name: {line.strip()}")
                names[head] = words[1]
            elif re.fullmatch(r"\*[A-Z_]+", head):
                header = head
            elif header in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
                continue
            else:
                raise OpinionError(f"{where} is not understood: {line.strip()}")
            continue
        if head in ("*CONN", "*CAP", "*RES"):
            net["section"] = head
        elif head == "*END":
            if not net["caps"]:
                raise OpinionError(f"{where}: net {net['name']} has no capacitance")
            if abs(net["sum"] - net["total"]) > SPEF_TOLERANCE * max(net["sum"], net["total"]) + 1e-12:
                raise OpinionError(f"{where}: the capacitance of net {net['name']} adds up to {net['sum']:g}, "
                                   f"not its total {net['total']:g}")
            totals[net["name"]] = net["sum"]
            net = None
        elif net["section"] == "*CAP":
            if len(words) not in (3, 4):
                raise OpinionError(f"{where}: a capacitance holds one or two nodes and a value: {line.strip()}")
            net["sum"] += spef_number(words[-1], where)
            net["caps"] += 1
        elif net["section"] == "*CONN" and head in ("*P", "*I") and len(words) >= 3:
            continue
        elif net["section"] == "*RES" and len(words) == 4:
            continue
        else:
            raise OpinionError(f"{where} is not understood in net {net['name']}: {line.strip()}")
    if net is not None:
        raise OpinionError(f"{path} ends inside net {net['name']}")
    if unit is None:
        raise OpinionError(f"{path} gives no *C_UNIT")
    if not totals:
        raise OpinionError(f"{path} holds no net")
    return {name: total * unit for name, total in totals.items()}


# the routed netlist

def read_netlist(path, top):
    """Module `top` of a structural Verilog netlist with named connections, every connection on a declared net."""
    text = read_text(path, "netlist", OpinionError)
    try:
        return verilog.read(text, top)
    except verilog.NetlistError as error:
        raise OpinionError(f"{path}: {error}") from None


# the Liberty header

@dataclass(frozen=True)
class Header:
    thresholds: dict
    derate: float
    vdd: float
    temperature: float

    def ramp(self, slew, edge):
        """The 0 to 100% time of the straight ramp whose table slew is `slew`."""
        share = self.thresholds[f"slew_upper_threshold_pct_{edge}"] - self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        return slew / self.derate / share


def read_header(path):
    text = read_text(path, "Liberty file", OpinionError)
    try:
        group = liberty.parser.parse_liberty(text)
    except Exception as error:
        raise OpinionError(f"Liberty file {path} cannot be read: {error}") from None

    def number(key):
        value = group.get(key)
        try:
            return float(getattr(value, "value", value))
        except (TypeError, ValueError):
            raise OpinionError(f"Liberty file {path} gives no number for {key}") from None

    if str(group.get("voltage_unit")).strip('"') != "1V" or str(group.get("time_unit")).strip('"') != "1ns":
        raise OpinionError(f"Liberty file {path} is not in V and ns")
    keys = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper") for edge in ("rise", "fall")]
    thresholds = {key: number(key) / 100 for key in keys}
    derate = number("slew_derate_from_library") if "slew_derate_from_library" in group else 1.0
    header = Header(thresholds, derate, number("nom_voltage"), number("nom_temperature"))

    # the deck's straight ramp stands for the library's driver only where that is one too
    waveforms = group.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise OpinionError(f"Liberty file {path} gives no normalized_driver_waveform")
    for waveform in waveforms:
        try:
            slews = waveform.get_array("index_1").ravel().tolist()
            volts = waveform.get_array("index_2").ravel().tolist()
            rows = waveform.get_array("values").tolist()
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise OpinionError(f"Liberty file {path}: a driver waveform cannot be read: {error}") from None
        if len(rows) != len(slews) or any(len(row) != len(volts) for row in rows):
            raise OpinionError(f"Liberty file {path}: a driver waveform's values do not fit its indices")
        for edge in ("rise", "fall"):
            for slew, row in zip(slews, rows):
                length = header.ramp(slew, edge)
                if any(abs(time - volt * length) > WAVEFORM_TOLERANCE * length for volt, time in zip(volts, row)):
                    raise OpinionError(f"Liberty file {path}: the driver waveform at {slew} ns is not the straight ramp "
                                       f"of the {edge} thresholds")
    return header


# the deck

def node(net):
    return "n_" + re.sub(r"[^a-z0-9_]", "_", net.lower())


def pairs_of(module):
    return [tuple(pair) for pair in getattr(module, "PAIRS", [])]


@dataclass
class Plan:
    start: str
    start_edge: str
    stages: list
    members: dict
    levels: dict
    held: dict
    outputs: dict

    def role_count(self, role):
        return sum(1 for value in self.members.values() if value == role)


class Planner:
    """Which cells, nets and held levels the deck of a path's first stages needs."""

    def __init__(self, path, netlist, modules):
        self.path = path
        self.modules = modules
        self.instances = {instance.name: instance for instance in netlist.instances}
        self.ports = netlist.port_nets()
        self.drivers = {}
        self.loads = {}
        for instance in netlist.instances:
            module = modules.get(instance.cell)
            if module is None:
                continue
            for pin, net in instance.pins.items():
                if net is None:
                    continue
                if pin in module.OUTPUTS:
                    if net in self.drivers:
                        raise OpinionError(f"net {net} has two drivers, {self.drivers[net][0]} and {instance.name}")
                    self.drivers[net] = (instance.name, pin)
                elif pin in module.INPUTS:
                    self.loads.setdefault(net, []).append((instance.name, pin))

    def module(self, name):
        cell = self.instances[name].cell
        if cell not in self.modules:
            raise OpinionError(f"{name} is a {cell}, which is not a cell of etchloop.cells")
        return self.modules[cell]

    def inputs(self, name):
        instance = self.instances[name]
        module = self.module(name)
        missing = [pin for pin in module.INPUTS if instance.pins.get(pin) is None]
        if missing:
            raise OpinionError(f"{name} leaves its input {', '.join(missing)} unconnected")
        return {pin: instance.pins[pin] for pin in module.INPUTS}

    def outputs(self, name):
        instance = self.instances[name]
        return {pin: instance.pins.get(pin) for pin in self.module(name).OUTPUTS}

    def members(self, stages):
        """Stages, the drivers of their complements and every fanout of a switching net, with their roles."""
        start = stages[0].input_net
        switching = {start}
        members = {}
        for number, stage in enumerate(stages, 1):
            members[stage.instance] = f"stage {number}"
            switching |= {net for net in self.outputs(stage.instance).values() if net}
        for _ in range(len(self.instances) + 1):
            changed = False
            for net in sorted(switching):
                for name, _ in self.loads.get(net, []):
                    if name not in members:
                        members[name] = "fanout"
                        changed = True
            for name in list(members):
                for true, complement in pairs_of(self.module(name)):
                    nets = self.inputs(name)
                    switched = [pin for pin in (true, complement) if nets[pin] in switching]
                    if len(switched) != 1:
                        continue
                    lit = switched[0]
                    other = nets[complement if lit == true else true]
                    driver = self.drivers.get(other)
                    if driver is None:
                        raise OpinionError(f"{name}: {lit} switches with the path, and nothing in the netlist drives its complement {other}")
                    inputs = self.inputs(driver[0])
                    if not inputs or any(net not in switching for net in inputs.values()):
                        raise OpinionError(f"{name}: the complement {other} of {lit} comes from {driver[0]}, "
                                           "whose inputs do not all switch with the path")
                    if members.get(driver[0], "fanout") == "fanout":
                        members[driver[0]] = "complement driver"
                        switching |= {net for net in self.outputs(driver[0]).values() if net}
                        changed = True
            if not changed:
                return members, switching
        raise OpinionError("the deck's cells do not settle")

    def choices(self, name, levels, held):
        """Every assignment of the free inputs of `name`, pairs complementary, with its outputs before and after the edge."""
        module = self.module(name)
        nets = self.inputs(name)
        partners = {}
        for true, complement in pairs_of(module):
            partners[true], partners[complement] = complement, true
        fixed = {}
        groups = []
        for pin in module.INPUTS:
            net = nets[pin]
            if net in levels or net in held or net in fixed or any(net in group for group in groups):
                continue
            other = nets[partners[pin]] if pin in partners else None
            if other in held:
                fixed[net] = 1 - held[other]
            elif other in levels:
                raise OpinionError(f"{name}: {other} switches and its complement {net} does not")
            else:
                groups.append((net,) if other is None else (net, other))
        found = []
        for values in product((0, 1), repeat=len(groups)):
            chosen = dict(fixed)
            for group, value in zip(groups, values):
                chosen[group[0]] = value
                if len(group) == 2:
                    chosen[group[1]] = 1 - value
            states = [{pin: levels[net][moment] if net in levels else held.get(net, chosen.get(net)) for pin, net in nets.items()}
                      for moment in (0, 1)]
            try:
                outputs = {pin: tuple(evaluate(module.FUNCTIONS[pin], state) for state in states) for pin in module.OUTPUTS}
            except BenchError as error:
                raise OpinionError(f"{name}: {error}") from None
            found.append((chosen, outputs))
        return found

    def plan(self):
        stages = list(self.path.stages[:STAGES])
        if len(stages) < STAGES:
            raise OpinionError(f"the path has {len(self.path.stages)} cell stages, fewer than {STAGES}")
        for stage in stages:
            instance = self.instances.get(stage.instance)
            if instance is None:
                raise OpinionError(f"the netlist has no instance {stage.instance}")
            if instance.cell != stage.cell:
                raise OpinionError(f"{stage.instance} is a {instance.cell} in the netlist and a {stage.cell} in the path")
            for pin, net in ((stage.input_pin, stage.input_net), (stage.output_pin, stage.output_net)):
                if instance.pins.get(pin) != net:
                    raise OpinionError(f"{stage.instance}/{pin} is on {instance.pins.get(pin)} in the netlist and on {net} in the path")
        start = stages[0].input_net
        if start != self.path.start or self.ports.get(start) != "input":
            raise OpinionError(f"the first stage's input net {start} is not the path's start port {self.path.start}")
        members, switching = self.members(stages)
        levels = {start: (1, 0) if self.path.start_edge == "fall" else (0, 1)}
        held = {}
        roles = {stage.instance: stage for stage in stages}
        pending = [name for name, role in members.items() if role != "fanout"]
        while pending:
            ready = [name for name in pending
                     if all(net in levels or net not in switching for net in self.inputs(name).values())]
            if not ready:
                raise OpinionError(f"the levels of {', '.join(pending)} cannot be worked out")
            name = ready[0]
            pending.remove(name)
            options = self.choices(name, levels, held)
            stage = roles.get(name)
            if stage is not None:
                net = stage.input_net
                if levels[net] != ((1, 0) if stage.input_edge == "fall" else (0, 1)):
                    raise OpinionError(f"{name}/{stage.input_pin} makes a {stage.input_edge} in the path, which the logic does not give")
                wanted = (0, 1) if stage.output_edge == "rise" else (1, 0)
                options = [option for option in options if option[1][stage.output_pin] == wanted]
                if len(options) != 1:
                    raise OpinionError(f"{len(options)} side states of {name} make {stage.arc()}, where one is needed")
            elif len(options) != 1:
                raise OpinionError(f"the complement driver {name} has inputs that the path does not drive")
            chosen, outputs = options[0]
            held.update(chosen)
            for pin, net in self.outputs(name).items():
                if net:
                    levels[net] = outputs[pin]
        for name, role in members.items():
            if role != "fanout":
                continue
            options = self.choices(name, levels, held)
            switched = [option for option in options if any(before != after for before, after in option[1].values())]
            chosen, _ = (switched or options)[0]
            held.update(chosen)
        self.check(members, levels, held)
        outputs = {}
        for name, role in members.items():
            if role == "fanout":
                outputs.update({net: name for net in self.outputs(name).values() if net})
        return Plan(start, self.path.start_edge, stages, members, levels, held, outputs)

    def check(self, members, levels, held):
        driven = {net for name in members for net in self.outputs(name).values() if net}
        clash = sorted(net for net in held if net in driven or net in levels)
        if clash:
            raise OpinionError(f"the deck both holds and drives {', '.join(clash)}")
        for name in members:
            nets = self.inputs(name)
            for true, complement in pairs_of(self.module(name)):
                for moment in (0, 1):
                    first, second = (levels[nets[pin]][moment] if nets[pin] in levels else held[nets[pin]] for pin in (true, complement))
                    if first == second:
                        raise OpinionError(f"{name}: the pair {true} and {complement} ({nets[true]}, {nets[complement]}) is not complementary")


def excess(simulated, timed):
    """The simulated delay's excess over the timed one, as a share of the timed one."""
    if timed <= 0:
        raise OpinionError(f"a timed delay of {timed} cannot be compared")
    return (simulated - timed) / timed


def within(simulated, timed, bound=BOUND):
    return abs(excess(simulated, timed)) <= bound


@dataclass
class Opinion:
    """OpenSTA's and ngspice's delays of the stages of a plan, in ns."""

    corner: str
    plan: Plan
    timed: list
    simulated: list
    slews: list
    through: float

    @property
    def timed_through(self):
        return sum(self.timed)

    @property
    def deviation(self):
        return excess(self.through, self.timed_through)

    @property
    def agrees(self):
        return within(self.through, self.timed_through)

    def lines(self):
        plan = self.plan
        names = " and ".join(stage.instance for stage in plan.stages)
        held = ", ".join(f"{net} at {level}" for net, level in sorted(plan.held.items())) or "none"
        lines = [
            f"second opinion at {self.corner}: {names} from {plan.start} {plan.start_edge}, in ngspice on the extracted cells",
            f"  {len(plan.members)} cells: {STAGES} stages, {plan.role_count('complement driver')} complement drivers and "
            f"{plan.role_count('fanout')} fanouts, each from its extracted netlist; {len(plan.levels) + len(plan.outputs)} routed nets "
            f"with their SPEF capacitance lumped; inputs held: {held}",
            f"  {'stage':<6} {'instance':<14} {'arc':<20} {'OpenSTA (ns)':>12} {'ngspice (ns)':>12} {'OpenSTA slew':>12} {'ngspice slew':>12}",
        ]
        for number, stage in enumerate(plan.stages):
            lines.append(f"  {number + 1:<6} {stage.instance:<14} {stage.arc():<20} {stage.delay:>12.4f} "
                         f"{self.simulated[number]:>12.4f} {stage.slew:>12.4f} {self.slews[number]:>12.4f}")
        verdict = "within" if self.agrees else "FAIL, past"
        lines.append(f"  both stages, wires included: OpenSTA {self.timed_through:.4f} ns, ngspice {self.through:.4f} ns, "
                     f"{self.deviation * 100:+.1f}%, {verdict} {BOUND * 100:g}%")
        return lines

    def summary(self):
        return (f"second opinion at {self.corner} {self.through:.4f} ns against {self.timed_through:.4f} ns "
                f"({self.deviation * 100:+.1f}%, bound {BOUND * 100:g}%)")


class Deck:
    """The ngspice netlist and measures of a plan, every net lumped to ground."""

    def __init__(self, plan, planner, caps, cells, header, corner, slew, load):
        self.plan = plan
        self.planner = planner
        self.caps = caps
        self.cells = cells
        self.header = header
        self.corner = corner
        self.slew = slew
        self.load = load
        self.nodes = {}
        self.elements = set()

    def node(self, net):
        if net not in self.nodes:
            name = node(net)
            if name in self.nodes.values():
                raise OpinionError(f"nets {net} and {next(key for key, value in self.nodes.items() if value == name)} share the node {name}")
            self.nodes[net] = name
        return self.nodes[net]

    def element(self, name):
        if name in self.elements:
            raise OpinionError(f"two elements of the deck are named {name}")
        self.elements.add(name)
        return name

    def capacitance(self, net):
        if net not in self.caps:
            raise OpinionError(f"the SPEF has no net {net}")
        extra = self.load if self.planner.ports.get(net) == "output" else 0.0
        return self.caps[net] + extra

    def netlist(self, stop):
        plan = self.plan
        vdd = self.corner.vdd
        lines = [f".temp {self.corner.temp:g}", f"vvdd vdd 0 {vdd!r}"]
        used = sorted({self.planner.instances[name].cell for name in plan.members})
        lines += [self.cells[cell][1].strip() for cell in used]
        begin, end = (vdd, 0.0) if plan.start_edge == "fall" else (0.0, vdd)
        length = self.header.ramp(self.slew, plan.start_edge)
        points = [0.0, begin, FIRST, begin, FIRST + length, end, stop, end]
        lines.append(f"vstart {self.node(plan.start)} 0 pwl({' '.join(repr(float(point)) for point in points)})")
        for name, role in plan.members.items():
            instance = self.planner.instances[name]
            module = self.planner.module(name)
            nets = []
            for port in self.cells[instance.cell][0].ports:
                if port in SUPPLY_PORTS:
                    nets.append("vdd")
                elif port in GROUND_PORTS:
                    nets.append("0")
                elif port in module.INPUTS:
                    net = instance.pins[port]
                    nets.append(("vdd" if plan.held[net] else "0") if net in plan.held else self.node(net))
                elif port in module.OUTPUTS:
                    net = instance.pins.get(port)
                    nets.append(self.node(net) if net else f"open_{name.lower()}_{port.lower()}")
                else:
                    raise OpinionError(f"the extracted {instance.cell} has a port {port} that etchloop.cells does not name")
            lines.append(f"* {name}, {role}")
            lines.append(f"{self.element('x' + node(name)[2:])} {' '.join(nets)} {instance.cell}")
        # the start net's capacitor hangs on the ideal source and changes nothing
        for net in sorted(set(plan.levels) | set(plan.outputs)):
            lines.append(f"{self.element('c' + self.node(net)[2:])} {self.node(net)} 0 {self.capacitance(net)!r}")
        return "\n".join(lines)

    def measures(self):
        thresholds = self.header.thresholds
        vdd = self.corner.vdd
        after = FIRST / 2

        def cross(net, edge, fraction):
            return f"v({self.node(net)}) val={fraction * vdd!r} td={after!r} {edge}=1"

        def delay(name, trigger, trigger_edge, target, target_edge):
            return (f"meas tran {name} trig {cross(trigger, trigger_edge, thresholds['input_threshold_pct_' + trigger_edge])} "
                    f"targ {cross(target, target_edge, thresholds['output_threshold_pct_' + target_edge])}")

        stages = self.plan.stages
        lines = [delay("delay_through", self.plan.start, self.plan.start_edge, stages[-1].output_net, stages[-1].output_edge)]
        previous, previous_edge = self.plan.start, self.plan.start_edge
        for number, stage in enumerate(stages, 1):
            edge = stage.output_edge
            lines.append(delay(f"delay_stage_{number}", previous, previous_edge, stage.output_net, edge))
            low, high = thresholds[f"slew_lower_threshold_pct_{edge}"], thresholds[f"slew_upper_threshold_pct_{edge}"]
            first, last = (low, high) if edge == "rise" else (high, low)
            lines.append(f"meas tran span_stage_{number} trig {cross(stage.output_net, edge, first)} targ {cross(stage.output_net, edge, last)}")
            previous, previous_edge = stage.output_net, edge
        return lines


def extracted_cells(names, folder):
    cells = {}
    for cell in sorted(set(names)):
        source = Path(folder) / f"{cell}.spice"
        text = read_text(source, "extracted netlist", OpinionError)
        try:
            found = subcircuits(text)
        except BenchError as error:
            raise OpinionError(f"{source}: {error}") from None
        if cell not in found:
            raise OpinionError(f"{source} holds no .subckt {cell}")
        cells[cell] = (found[cell], text)
    return cells


def second_opinion(path, corner, liberty, spef, netlist, top, extracted, limits, folder, slew, load):
    """Simulates the first two stages of `path` in ngspice, the start ramped at `slew` ns, output ports into `load` F."""
    try:
        known = {entry.name: entry for entry in read_corners(limits)}
    except CharacteriseError as error:
        raise OpinionError(str(error)) from None
    if corner not in known:
        raise OpinionError(f"{limits} has no corner {corner}")
    setting = known[corner]
    header = read_header(liberty)
    if abs(header.vdd - setting.vdd) > 1e-6 or abs(header.temperature - setting.temp) > 1e-6:
        raise OpinionError(f"{liberty} is made at {header.vdd:g} V and {header.temperature:g} C, "
                           f"not at {corner}'s {setting.vdd:g} V and {setting.temp:g} C")
    caps = read_spef(spef)
    routed = read_netlist(netlist, top)
    planner = Planner(path, routed, cell_modules())
    plan = planner.plan()
    cells = extracted_cells((planner.instances[name].cell for name in plan.members), extracted)
    deck = Deck(plan, planner, caps, cells, header, setting, slew * 1e-9, load)
    timed = [stage.wire + stage.delay for stage in plan.stages]
    stop = FIRST + header.ramp(slew * 1e-9, plan.start_edge) + max(RUN_SHARE * sum(timed) * 1e-9, SHORTEST_RUN)
    try:
        models = "\n".join(spice.section_lines(setting.section))
        text = spice.deck(models + "\n" + deck.netlist(stop), "\n".join([f"tran {STEP!r} {stop!r} 0 {STEP!r}", *deck.measures()]),
                          title=f"second opinion of {path.describe()} at {corner}")
        printed = spice.figures(spice.run(text, folder))
    except spice.SpiceError as error:
        raise OpinionError(str(error)) from None
    except ValueError as error:
        raise OpinionError(f"ngspice output: {error}") from None
    try:
        count = range(1, len(plan.stages) + 1)
        simulated = [printed[f"delay_stage_{number}"] * 1e9 for number in count]
        slews = [printed[f"span_stage_{number}"] * header.derate * 1e9 for number in count]
        through = printed["delay_through"] * 1e9
    except KeyError as error:
        raise OpinionError(str(error.args[0])) from None
    return Opinion(corner, plan, timed, simulated, slews, through)
