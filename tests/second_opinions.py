import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import liberty.parser
import numpy

from etchloop import spice
from etchloop.cells import dand2, dxor2, inv
from etchloop.checks import read_text
from etchloop.checks.ratio import BenchError, Subcircuit, evaluate, subcircuits

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = ROOT / "lib"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = tomllib.loads((ROOT / "signoff" / "etchloop.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}

INV = "etchloop_hv__inv_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
MODULES = {INV: inv, AND2: dand2, XOR2: dxor2}

# the held inputs at which A alone steers every output, as in the outputs bench
SIDES = {INV: {}, AND2: {"B": 1, "B_N": 0}, XOR2: {"B": 0, "B_N": 1}}
PARTNERS = {INV: {"Y": None}, AND2: {"X": "X_N", "X_N": "X"}, XOR2: {"X": "X_N", "X_N": "X"}}
SUPPLIES = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB")

TIME = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
POWER = {"w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12, "fw": 1e-15}
VOLTAGE = {"v": 1.0, "mv": 1e-3}
UNIT = re.compile(r"^\s*(?P<number>[0-9.]+)\s*(?P<unit>[a-zA-Z]+)\s*$")


SLEW = "input_net_transition"
# the slew of a power table, the one name OpenSTA's report_power takes
POWER_SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"

EPSILON_0 = 8.8541878128e-12

# the point at which the sizing study and the outputs bench measure delay and energy
TYPICAL_SLEW = 0.2e-9
TYPICAL_LOAD = 10e-15
# every copy switches once, at FIRST, and the short run lasts SHORT after it
FIRST = 1e-9
SHORT = 4e-9
SHORT_STEP = 5e-12
LONG_STEP = 50e-12
# energy windows open this long before the edge
LEAD = 0.5e-9
# a settled output lies within this share of the supply of its rail
SETTLED = 0.01
# gmin in S, as the characteriser and sign-off's [spice] options set it; the
# default of 1e-12 S would put more current on an inverter than its devices leak
GMIN = 1e-15

LEAKAGE_STATES = [
    (INV, {"A": 1}),
    (INV, {"A": 0}),
    (AND2, {"A": 1, "A_N": 0, "B": 1, "B_N": 0}),
    (XOR2, {"A": 1, "A_N": 0, "B": 0, "B_N": 1}),
]


class OpinionError(Exception):
    pass


def library_name(corner):
    setting = CORNERS[corner]
    volts = f"{setting['vdd']:.2f}".replace(".", "v")
    return f"etchloop_hv__{setting['process']}_{setting['temp']:03d}C_{volts}.lib"


def short(cell):
    return cell.removeprefix("etchloop_hv__").removesuffix("_1")


def state_key(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def text_of(value):
    return getattr(value, "value", value)


def number(group, key, where):
    value = group.get(key)
    if value is None:
        raise OpinionError(f"{where} has no {key}")
    try:
        result = float(text_of(value))
    except (TypeError, ValueError):
        raise OpinionError(f"{where}: {key} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise OpinionError(f"{where}: {key} is {value!r}, not a finite number")
    return result


def scaled(value, table, what):
    if isinstance(value, list):
        if len(value) != 2:
            raise OpinionError(f"{what} {value!r} is not (number, unit)")
        size, unit = value[0], str(text_of(value[1]))
    else:
        match = UNIT.match(str(text_of(value)))
        if match is None:
            raise OpinionError(f"{what} {value!r} is not a number and a unit")
        size, unit = match["number"], match["unit"]
    if unit.lower() not in table:
        raise OpinionError(f"{what} {value!r} has an unknown unit")
    return float(size) * table[unit.lower()]


def holds(expression, state, where):
    """Whether a Liberty boolean expression is true in `state`, which must name all its pins."""
    try:
        parsed = liberty.parser.parse_boolean_function(text_of(expression))
    except Exception as error:
        raise OpinionError(f"{where}: {expression!r} cannot be read: {error}") from None
    unknown = {str(symbol) for symbol in parsed.free_symbols} - set(state)
    if unknown:
        raise OpinionError(f"{where}: {expression!r} names {', '.join(sorted(unknown))}, which the state leaves open")
    return bool(parsed.subs({symbol: bool(state[str(symbol)]) for symbol in parsed.free_symbols}))


@dataclass
class Table:
    slews: numpy.ndarray
    loads: numpy.ndarray
    values: numpy.ndarray
    where: str

    def at(self, slew, load):
        """Bilinear interpolation inside the grid, refusing a point outside it."""
        for axis, point, what in ((self.slews, slew, "slew"), (self.loads, load, "load")):
            if not axis[0] <= point <= axis[-1]:
                raise OpinionError(f"{self.where}: {what} {point:.4g} lies outside the table, {axis[0]:.4g} to {axis[-1]:.4g}")
        row = min(numpy.searchsorted(self.slews, slew, side="right"), len(self.slews) - 1)
        column = min(numpy.searchsorted(self.loads, load, side="right"), len(self.loads) - 1)
        row, column = max(row, 1), max(column, 1)
        s0, s1 = self.slews[row - 1], self.slews[row]
        c0, c1 = self.loads[column - 1], self.loads[column]
        u = (slew - s0) / (s1 - s0)
        v = (load - c0) / (c1 - c0)
        corners = self.values[row - 1 : row + 1, column - 1 : column + 1]
        return float((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1] + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])


def nearest(axis, target):
    """The index value closest to `target`, or the larger of two equally close."""
    if len(axis) == 0:
        raise OpinionError("an empty index has no nearest value")
    # distances are rounded so that two points equally far in decimal stay equal in binary
    scale = max(abs(target), *(abs(value) for value in axis)) or 1.0
    return float(min(axis, key=lambda value: (round(abs(value - target) / scale, 9), -value)))


def worst(figures):
    """The name and value of the largest figure."""
    if not figures:
        raise OpinionError("no figure to take the worst of")
    name = max(figures, key=figures.get)
    return name, figures[name]


class Library:
    def __init__(self, path):
        self.path = Path(path)
        text = read_text(self.path, "Liberty file", OpinionError)
        try:
            self.group = liberty.parser.parse_liberty(text)
        except Exception as error:
            raise OpinionError(f"Liberty file {self.path} cannot be read: {error}") from None
        if self.group.group_name != "library":
            raise OpinionError(f"Liberty file {self.path} holds a {self.group.group_name} group, not a library")
        where = f"library {self.path.name}"
        self.time = scaled(self.attribute("time_unit"), TIME, f"{where} time_unit")
        self.capacitance = scaled(self.attribute("capacitive_load_unit"), CAPACITANCE, f"{where} capacitive_load_unit")
        self.voltage = scaled(self.attribute("voltage_unit"), VOLTAGE, f"{where} voltage_unit")
        self.power = scaled(self.attribute("leakage_power_unit"), POWER, f"{where} leakage_power_unit")
        # Liberty keeps internal energy in capacitance times voltage squared
        self.energy = self.capacitance * self.voltage**2
        self.thresholds = {
            key: number(self.group, key, where) / 100
            for key in (
                "input_threshold_pct_rise",
                "input_threshold_pct_fall",
                "output_threshold_pct_rise",
                "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_fall",
            )
        }
        self.derate = number(self.group, "slew_derate_from_library", where) if "slew_derate_from_library" in self.group else 1.0
        self.vdd = number(self.group, "nom_voltage", where) * self.voltage
        self.temperature = number(self.group, "nom_temperature", where)

    def attribute(self, key):
        value = self.group.get(key)
        if value is None:
            raise OpinionError(f"library {self.path.name} has no {key}")
        return value

    def cell(self, name):
        found = self.group.get_groups("cell", name)
        if len(found) != 1:
            raise OpinionError(f"library {self.path.name} has {len(found)} cells named {name}")
        return found[0]

    def pin(self, cell, name):
        found = self.cell(cell).get_groups("pin", name)
        if len(found) != 1:
            raise OpinionError(f"{cell} in {self.path.name} has {len(found)} pins named {name}")
        return found[0]

    def capacitance_of(self, cell, pin):
        return number(self.pin(cell, pin), "capacitance", f"{cell} pin {pin}") * self.capacitance

    def max_capacitance(self, cell, pin):
        return number(self.pin(cell, pin), "max_capacitance", f"{cell} pin {pin}") * self.capacitance

    def max_transition(self, cell, pin):
        group = self.pin(cell, pin)
        if "max_transition" in group:
            return number(group, "max_transition", f"{cell} pin {pin}") * self.time
        return number(self.group, "default_max_transition", f"library {self.path.name}") * self.time

    def leakage(self, cell, state):
        """Leakage power in W of the one leakage_power group whose `when` holds in `state`."""
        where = f"{cell} in {self.path.name}"
        found = []
        for group in self.cell(cell).get_groups("leakage_power"):
            if "when" not in group:
                continue
            if holds(group["when"], state, f"{where} leakage_power"):
                found.append(group)
        if len(found) != 1:
            raise OpinionError(f"{where}: {len(found)} leakage_power groups hold at {state}")
        return number(found[0], "value", f"{where} leakage_power") * self.power

    def cell_leakage(self, cell):
        return number(self.cell(cell), "cell_leakage_power", cell) * self.power

    def arc(self, cell, pin, related, state, kind="timing"):
        """The one timing or internal_power group of `pin` from `related` whose `when` holds in `state`."""
        where = f"{cell} {kind} {related} to {pin} in {self.path.name}"
        found = []
        for group in self.pin(cell, pin).get_groups(kind):
            if text_of(group.get("related_pin")) != related:
                continue
            if "when" in group and not holds(group["when"], state, where):
                continue
            found.append(group)
        if len(found) != 1:
            raise OpinionError(f"{where}: {len(found)} groups hold at {state}")
        return found[0]

    def template(self, name, where):
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.group.get_groups(kind, name)
            if found:
                return found[0]
        raise OpinionError(f"{where}: no template {name}")

    def table(self, group, name, unit):
        where = f"{name} in {self.path.name}"
        found = group.get_groups(name)
        if len(found) != 1:
            raise OpinionError(f"{where}: {len(found)} tables")
        table = found[0]
        template = self.template(text_of(table.args[0]), where) if table.args else None
        variables = [text_of(template.get(f"variable_{axis}")) if template else None for axis in (1, 2)]
        indices = []
        for axis in (1, 2):
            source = table if f"index_{axis}" in table else template
            if source is None or f"index_{axis}" not in source:
                raise OpinionError(f"{where}: no index_{axis}")
            indices.append(self.array(source, f"index_{axis}", where).ravel())
        values = self.array(table, "values", where)
        slew = POWER_SLEW if name.endswith("_power") else SLEW
        if variables == [LOAD, slew]:
            indices.reverse()
            values = values.T
        elif variables != [slew, LOAD]:
            raise OpinionError(f"{where}: the axes are {variables}, not {slew} and {LOAD}")
        slews, loads = indices
        if values.shape != (len(slews), len(loads)):
            raise OpinionError(f"{where}: {values.shape[0]} x {values.shape[1]} values for {len(slews)} slews and {len(loads)} loads")
        for axis in indices:
            if len(axis) < 2 or not numpy.all(numpy.diff(axis) > 0):
                raise OpinionError(f"{where}: an index does not rise")
        return Table(slews * self.time, loads * self.capacitance, values * unit, where)

    def array(self, group, key, where):
        try:
            result = numpy.atleast_2d(group.get_array(key)).astype(float)
        except (TypeError, ValueError, AttributeError) as error:
            raise OpinionError(f"{where}: {key} cannot be read: {error}") from None
        if not numpy.all(numpy.isfinite(result)):
            raise OpinionError(f"{where}: {key} holds a value that is not a finite number")
        return result


def read_libraries(corners, folder=LIBRARIES):
    """The library of each corner, checked to be made at that corner's supply and temperature."""
    found = {}
    for corner in corners:
        library = Library(Path(folder) / library_name(corner))
        setting = CORNERS[corner]
        if not math.isclose(library.vdd, setting["vdd"]) or not math.isclose(library.temperature, setting["temp"]):
            raise OpinionError(f"{library.path.name} is made at {library.vdd:g} V and {library.temperature:g} C, not at {corner}'s {setting['vdd']} V and {setting['temp']} C")
        found[corner] = library
    return found


def corner_models(section):
    """The .param and .include lines of one section of the combined library, with whole paths."""
    try:
        return "\n".join(spice.section_lines(section))
    except spice.SpiceError as error:
        raise OpinionError(str(error)) from None


def cell_netlists(names, folder=EXTRACTED):
    """The extracted subcircuit of each cell, with its text, checked to hold that cell."""
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        text = read_text(path, "extracted netlist", OpinionError)
        try:
            cells = subcircuits(text)
        except BenchError as error:
            raise OpinionError(f"{path}: {error}") from None
        if name not in cells:
            raise OpinionError(f"{path} holds no .subckt {name}")
        found[name] = (cells[name], text)
    return found


def ramp(library, slew, rising):
    """The 0 to 100% time of the straight ramp whose table slew is `slew`."""
    edge = "rise" if rising else "fall"
    share = library.thresholds[f"slew_upper_threshold_pct_{edge}"] - library.thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew / library.derate / share


class Bench:
    """One corner's deck: copies of the cells, an operating point and two transients.

    Every copy switches once, at FIRST. The short transient, with a fine step,
    serves the copies with small loads, and the long one those near
    max_capacitance. Both simulate every copy, since they share one circuit.
    """

    def __init__(self, corner, library, netlists, settle):
        setting = CORNERS[corner]
        self.corner = corner
        self.section = setting["process"]
        self.vdd = float(setting["vdd"])
        self.temp = setting["temp"]
        self.library = library
        self.netlists = netlists
        self.stops = {"short": FIRST + SHORT, "long": FIRST + max(settle, SHORT)}
        self.lines = []
        self.operating = []
        self.measures = {"short": [], "long": []}
        self.count = 0

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, cell, inputs, loads, supply=None):
        """One copy of `cell` with its inputs on the given nets and each output into its load in F."""
        copy = self.name("c")
        subcircuit = self.netlists[cell][0]
        nets = {port: "vdd" for port in SUPPLIES}
        nets.update({port: "0" for port in GROUNDS})
        if supply:
            for port in SUPPLIES:
                nets[port] = f"{supply}_{port.lower()}"
                self.lines.append(f"v{supply}_{port.lower()} {supply}_{port.lower()} 0 {self.vdd!r}")
        nets.update(inputs)
        for pin, load in loads.items():
            nets[pin] = f"{copy}_{pin.lower()}"
            if load:
                self.lines.append(f"c{copy}_{pin.lower()} {copy}_{pin.lower()} 0 {load!r}")
        missing = [port for port in subcircuit.ports if port not in nets]
        if missing:
            raise OpinionError(f"{cell}: nothing drives or loads {', '.join(missing)}")
        self.lines.append(f"x{copy} {' '.join(nets[port] for port in subcircuit.ports)} {cell}")
        return {pin: f"{copy}_{pin.lower()}" for pin in loads}

    def source(self, start_high, slew):
        """A net that leaves its level at `FIRST` by a straight ramp."""
        net = self.name("in")
        length = ramp(self.library, slew, rising=not start_high)
        start, end = (self.vdd, 0.0) if start_high else (0.0, self.vdd)
        points = [0.0, start, FIRST, start, FIRST + length, end]
        self.lines.append(f"v{net} {net} 0 pwl({' '.join(repr(float(point)) for point in points)})")
        return net

    def held(self, level):
        return "vdd" if level else "0"

    def drive(self, cell, slew, start_high):
        """Inputs of a copy: A leaves `start_high`, A_N with it, and the others held at the cell's side state."""
        inputs = {"A": self.source(start_high, slew)}
        if "A_N" in MODULES[cell].INPUTS:
            inputs["A_N"] = self.source(not start_high, slew)
        inputs.update({pin: self.held(level) for pin, level in SIDES[cell].items()})
        return inputs

    def delay(self, run, name, start, start_rising, end, end_rising):
        thresholds = self.library.thresholds
        trigger = thresholds["input_threshold_pct_" + edge_word(start_rising)] * self.vdd
        target = thresholds["output_threshold_pct_" + edge_word(end_rising)] * self.vdd
        self.measures[run].append(
            f"meas tran {name} trig v({start}) val={trigger!r} {edge_word(start_rising)}=1 "
            f"targ v({end}) val={target!r} {edge_word(end_rising)}=1"
        )

    def transition(self, run, name, net, rising):
        edge = edge_word(rising)
        lower = self.library.thresholds[f"slew_lower_threshold_pct_{edge}"] * self.vdd
        upper = self.library.thresholds[f"slew_upper_threshold_pct_{edge}"] * self.vdd
        first, last = (lower, upper) if rising else (upper, lower)
        self.measures[run] += [
            f"meas tran {name}_span trig v({net}) val={first!r} {edge}=1 targ v({net}) val={last!r} {edge}=1",
            f"let {name} = {name}_span * {self.library.derate!r}",
            f"print {name}",
        ]

    def charge(self, run, name, supply, start):
        """Charge drawn through each supply of a copy from `start` to the end of the run, and its current at the end."""
        end = self.stops[run]
        for port in SUPPLIES:
            source = f"v{supply}_{port.lower()}"
            self.measures[run] += [
                f"meas tran {name}_{port.lower()}_charge integ i({source}) from={start!r} to={end!r}",
                f"meas tran {name}_{port.lower()}_rest find i({source}) at={end!r}",
            ]
        return end - start

    def level(self, run, name, net):
        self.measures[run].append(f"meas tran {name} find v({net}) at={self.stops[run]!r}")

    def supply_current(self, name, supply):
        sources = " + ".join(f"i(v{supply}_{port.lower()})" for port in SUPPLIES)
        self.operating += [f"let {name} = -({sources})", f"print {name}"]

    def deck(self):
        netlist = [
            corner_models(self.section),
            f".option gmin={GMIN!r}",
            f".temp {self.temp}",
            f"vvdd vdd 0 {self.vdd!r}",
            *(text for _, text in self.netlists.values()),
            *self.lines,
        ]
        blocks = []
        if self.operating:
            blocks.append("\n".join(["op", *self.operating]))
        for run, step in (("short", SHORT_STEP), ("long", LONG_STEP)):
            if self.measures[run]:
                blocks.append("\n".join([f"tran {step!r} {self.stops[run]!r} 0 {step!r}", *self.measures[run]]))
        return spice.deck("\n".join(netlist), *blocks, title=f"second opinions at {self.corner}")

    def run(self, folder):
        try:
            text = spice.run(self.deck(), folder)
        except spice.SpiceError as error:
            raise OpinionError(str(error)) from None
        return read_figures(text)


def edge_word(rising):
    return "rise" if rising else "fall"


def read_figures(text):
    try:
        return Figures(spice.figures(text))
    except ValueError as error:
        raise OpinionError(f"ngspice output: {error}") from None


class Figures(dict):
    def __missing__(self, name):
        printed = ", ".join(sorted(self)) or "none"
        raise OpinionError(f"ngspice printed no figure {name} (printed: {printed})")


def supply_energy(figures, name, vdd, window):
    """Energy drawn from both supplies in the window, less the current at its end over the window."""
    total = 0.0
    for port in SUPPLIES:
        charge = -figures[f"{name}_{port.lower()}_charge"]
        rest = -figures[f"{name}_{port.lower()}_rest"]
        total += (charge - rest * window) * vdd
    return total


def model_parameters(model, width, length):
    """toxe, epsrox, cgso and cgdo of the bin of a kit device that holds W and L in um."""
    path = spice.models().parent / "continuous" / "models_fet.spice"
    text = read_text(path, "model file", OpinionError)
    card = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^M{re.escape(model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.S)
    if card is None:
        raise OpinionError(f"{path} has no subcircuit {model}")
    base = card.group(1)
    for match in re.finditer(rf"^\.model\s+{re.escape(base)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)))
        bounds = [float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
        if bounds[0] <= length < bounds[1] and bounds[2] <= width < bounds[3]:
            return {key: model_value(values, key, base) for key in ("toxe", "epsrox", "cgso", "cgdo")}
    raise OpinionError(f"{path}: no bin of {base} holds W {width} um and L {length} um")


def model_value(values, key, base):
    if key not in values:
        raise OpinionError(f"{base} gives no {key}")
    text = values[key].strip("{}")
    # the overlap capacitances are divided by sw_func_tox_hv_ratio, which is 1
    # at tt, whose thick oxide is the nominal 11.6 nm
    text = re.sub(r"/\s*sw_func_tox_hv_ratio$", "", text)
    try:
        return float(text)
    except ValueError:
        raise OpinionError(f"{base}: {key} = {values[key]} is not a number") from None


def gate_estimate(subcircuit, pin):
    """Oxide capacitance of every gate on `pin`, their overlaps, and the wiring capacitors on it, in F."""
    gates = overlaps = wiring = 0.0
    for words in subcircuit.elements:
        head = words[0][0].lower()
        if head == "x" and words[2] == pin:
            sizes = dict(word.split("=", 1) for word in words[6:])
            try:
                width, length = float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise OpinionError(f"{subcircuit.name} device {words[0]} gives no W and L") from None
            model = model_parameters(words[5], width, length)
            oxide = model["epsrox"] * EPSILON_0 / model["toxe"]
            gates += oxide * width * length * 1e-12
            overlaps += (model["cgso"] + model["cgdo"]) * width * 1e-6
        elif head == "c" and pin in words[1:3] and words[1] != words[2]:
            try:
                wiring += float(words[3])
            except ValueError:
                raise OpinionError(f"{subcircuit.name} capacitor {words[0]} has value {words[3]}") from None
    if not gates:
        raise OpinionError(f"{subcircuit.name}: no gate on {pin}")
    return {"gates": gates, "overlaps": overlaps, "wiring": wiring}


def follows(cell, output, level):
    """The level of `output` with A at `level`, A_N opposite and the other inputs at the side state."""
    module = MODULES[cell]
    state = dict(SIDES[cell], A=level)
    if "A_N" in module.INPUTS:
        state["A_N"] = 1 - level
    return evaluate(module.FUNCTIONS[output], state)


def start_for(cell, output, rising):
    """The level A starts from so that `output` makes the edge `rising` when A switches."""
    for level in (0, 1):
        if follows(cell, output, level) != rising and follows(cell, output, 1 - level) == rising:
            return bool(level)
    raise OpinionError(f"{cell}: A does not steer {output} with {SIDES[cell]} held")


def arc_table(library, cell, output, name="cell_rise"):
    return library.table(library.arc(cell, output, "A", SIDES[cell]), name, library.time)


def typical_point(library, cell, output):
    """The slew and load of the A arc's table of `output` nearest 0.2 ns and 10 fF."""
    table = arc_table(library, cell, output)
    return nearest(table.slews, TYPICAL_SLEW), nearest(table.loads, TYPICAL_LOAD)


def largest_slew(library, cell, output):
    return float(arc_table(library, cell, output).slews[-1])


def settle_time(library, cells):
    """Time after the input edge for the long run: the slowest ramp and five times the largest max_transition."""
    outputs = [(cell, output) for cell in cells for output in PARTNERS[cell]]
    slowest = max(largest_slew(library, cell, output) for cell, output in outputs)
    transition = max(library.max_transition(cell, output) for cell, output in outputs)
    return max(ramp(library, slowest, rising) for rising in (True, False)) + 5 * transition


def plan_switching(bench, run, cell, output, slew, load, partner_load):
    """Two copies, one for each edge of `output`, into `load` with the partner into `partner_load`."""
    names = {}
    for rising in (True, False):
        high = start_for(cell, output, rising)
        inputs = bench.drive(cell, slew, high)
        partner = PARTNERS[cell][output]
        loads = {output: load, **({partner: partner_load} if partner else {})}
        net = bench.place(cell, inputs, loads)[output]
        edge = edge_word(rising)
        name = bench.name(f"{short(cell)}_{output.lower()}_{edge}")
        bench.delay(run, f"{name}_delay", inputs["A"], not high, net, rising)
        bench.transition(run, f"{name}_slew", net, rising)
        names[f"delay_{edge}"], names[f"slew_{edge}"] = f"{name}_delay", f"{name}_slew"
    return lambda figures: {key: figures[figure] for key, figure in names.items()}


def plan_leakage(bench, cell, state):
    """A copy on supplies of its own with its inputs held at `state`."""
    supply = bench.name(f"leak_{short(cell)}")
    inputs = {pin: bench.held(level) for pin, level in state.items()}
    bench.place(cell, inputs, {output: 0.0 for output in MODULES[cell].OUTPUTS}, supply=supply)
    bench.supply_current(supply, supply)
    vdd = bench.vdd
    return lambda figures: figures[supply] * vdd


def plan_energy(bench, slew, load):
    """Two inverters on supplies of their own with Y into `load`, one for each edge of Y."""
    windows = {}
    for rising in (True, False):
        edge = edge_word(rising)
        supply = bench.name(f"energy_{edge}")
        nets = bench.place(INV, bench.drive(INV, slew, start_for(INV, "Y", rising)), {"Y": load}, supply=supply)
        windows[edge] = (supply, bench.charge("short", supply, supply, FIRST - LEAD))
        bench.level("short", f"{supply}_end", nets["Y"])
    vdd = bench.vdd
    return lambda figures: read_energy(figures, windows, vdd, load)


def read_energy(figures, windows, vdd, load):
    """Internal energy of each edge of Y, from the supplies' charge in its window."""
    found = {}
    for edge, (supply, window) in windows.items():
        rail = vdd if edge == "rise" else 0.0
        if abs(figures[f"{supply}_end"] - rail) > SETTLED * vdd:
            raise OpinionError(f"inv_1 Y ends its {edge} window at {figures[f'{supply}_end']:.3g} V, not settled")
        found[edge] = supply_energy(figures, supply, vdd, window)
    # a rising output takes C x VDD^2 for the load, half stored in it and half spent in the PMOS
    found["rise"] -= load * vdd**2
    return found


def plan_event(bench, cell, slew, load, rising):
    """A DCVSL cell on supplies of its own with both outputs into `load`, in which A makes X take the edge `rising`."""
    supply = bench.name(f"event_{short(cell)}_{edge_word(rising)}")
    high = start_for(cell, "X", rising)
    nets = bench.place(cell, bench.drive(cell, slew, high), {output: load for output in PARTNERS[cell]}, supply=supply)
    window = bench.charge("short", supply, supply, FIRST - LEAD)
    for output, net in nets.items():
        bench.level("short", f"{supply}_{output.lower()}_end", net)
    moves = {output: (follows(cell, output, int(high)), follows(cell, output, int(not high))) for output in nets}
    vdd = bench.vdd
    return lambda figures: read_event(figures, supply, window, vdd, load, moves)


def read_event(figures, supply, window, vdd, load, moves):
    """Internal energy of one event, from the supplies' charge less every rising output's C x VDD^2.

    `moves` gives each output's level before and after the event.
    """
    energy = supply_energy(figures, supply, vdd, window)
    for output, (before, after) in moves.items():
        end = figures[f"{supply}_{output.lower()}_end"]
        if abs(end - after * vdd) > SETTLED * vdd:
            raise OpinionError(f"{output} ends its window at {end:.3g} V, not settled")
        if after > before:
            energy -= load * vdd**2
    return energy


def measure(corner, library, netlists, folder, parts):
    """Run the copies of one corner in one ngspice process and read each part's result.

    `parts` maps a key to a function that places its copies on the bench and
    returns the reader of its result.
    """
    bench = Bench(corner, library, netlists, settle_time(library, list(netlists)))
    readers = {key: plan(bench) for key, plan in parts.items()}
    figures = bench.run(folder)
    return {key: read(figures) for key, read in readers.items()}


SIGNOFF_FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<point>( [\w.-]+=[\w.+-]+)*): (?P<pairs>.*)$")


def signoff_figures(text, bench, corner, point=""):
    """The figures that `signoff sim` printed for one bench, corner and sweep point ("cload=10f")."""
    for line in text.splitlines():
        match = SIGNOFF_FIGURES.match(line)
        if match and (match["bench"], match["corner"], match["point"].strip()) == (bench, corner, point):
            figures = {}
            for pair in match["pairs"].split(", "):
                name, sign, value = pair.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise OpinionError(f"{bench} at {corner}: {pair!r} is not a figure") from None
                if not sign or not math.isfinite(figures[name]):
                    raise OpinionError(f"{bench} at {corner}: {pair!r} is not a figure")
            return figures
    raise OpinionError(f"signoff printed no figures of {bench} at {corner} {point}".rstrip())


def printed(text):
    """The `name = value` lines that a command bench printed."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = float(value)
    return found
