import argparse
import json
import math
import os
import re
import sys
from itertools import product
from pathlib import Path

from etchloop import spice
from etchloop.cells import SUPPLIES, cell_modules
from etchloop.checks import read_text
from etchloop.checks.ratio import BenchError, evaluate, positive, subcircuits

# each compared cell and the kit's cells that make the same rails
KIT_CELLS = {
    "etchloop_hv__inv_1": ("inv_1",),
    "etchloop_hv__dand2_1": ("and2_1", "nand2_1"),
    "etchloop_hv__dxor2_1": ("xor2_1", "xnor2_1"),
    "etchloop_hv__tie_1": ("conb_1",),
}
KIT_LIBRARY = "sky130_fd_sc_hvl"
KIT_FOLDER = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / KIT_LIBRARY

# ngspice's default gmin of 1e-12 S puts 3.3 pA on every drain junction
# reversed by 3.3 V, where the inverter's PMOS leaks 7.5 fA when off at tt.
# The deck sets gmin after the header, so it holds whatever the header sets.
GMIN = 1e-15

# The kit's cells give their leakage in the unit of the corner's header, 1uW,
# which the shared header does not repeat; a cell's own unit would win.
POWER = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}
POWER_UNIT = re.compile(r"^\s*(?P<size>\d+(\.\d*)?)\s*(?P<unit>[munpf]?W)\s*$")

# an output more than this share of VDD off its level fails the state
SETTLED = 0.02
# Supply currents of a few aA either way are the operating point's noise. The
# tie cell, which has no path from VPWR to VGND, read -6.9e-18 to 3.5e-18 A
# at tt, ss and fs, where the inverter's least state gives 7.5e-15 A at tt.
RESOLUTION = 1e-16
GROUNDS = {"VGND", "VNB"}

ENVIRONMENT = {
    "netlist": "SIGNOFF_NETLIST",
    "header": "SIGNOFF_HEADER",
    "folder": "SIGNOFF_DIR",
    "vdd": "SIGNOFF_VDD",
    "process": "SIGNOFF_PROCESS",
    "temp": "SIGNOFF_TEMP",
}


def pairs_of(module):
    """The input pairs of a cell, a single-rail input standing as a pair without complement."""
    return [tuple(pair) for pair in getattr(module, "PAIRS", None) or [(pin, None) for pin in module.INPUTS]]


def states(module):
    """Every legal input state of a cell, as the level of each input pin."""
    found = []
    for levels in product((1, 0), repeat=len(pairs_of(module))):
        state = {}
        for (true, complement), level in zip(pairs_of(module), levels):
            state[true] = level
            if complement:
                state[complement] = 1 - level
        found.append(state)
    return found


def check_state(name, module, state):
    if set(state) != set(module.INPUTS):
        raise BenchError(f"{name}: the state {state} does not set exactly the inputs {', '.join(module.INPUTS)}")
    if any(level not in (0, 1) for level in state.values()):
        raise BenchError(f"{name}: the state {state} holds a level other than 0 or 1")
    for true, complement in pairs_of(module):
        if complement and state[true] == state[complement]:
            raise BenchError(f"{name}: the state {state} is not complementary in {true} and {complement}")


def state_name(module, state):
    return "_".join(f"{true.lower()}{state[true]}" for true, _ in pairs_of(module)) or "rest"


def level(module, output, state):
    function = module.FUNCTIONS[output]
    if function in ("0", "1"):
        return int(function)
    return evaluate(function, state)


# the deck

def deck(header, netlist, cells, plan, vdd, gmin=GMIN):
    """One copy of each cell in each of its states, every copy on a VPWR and a VPB source of its own.

    `plan` maps each cell's name to its list of states. Returns the deck and,
    for each copy, the cell, its state and the figure names it prints.
    """
    modules = cell_modules()
    lines = [f'.include "{header}"', f'.include "{netlist}"', f".option gmin={gmin!r}", f"vhigh high 0 {vdd!r}"]
    control = ["op"]
    copies = []
    for name, chosen in plan.items():
        if name not in KIT_CELLS:
            raise BenchError(f"{name} is not a compared cell: {', '.join(KIT_CELLS)}")
        if name not in cells:
            raise BenchError(f"the netlist has no .subckt {name}")
        module = modules[name]
        ports = cells[name].ports
        missing = [pin for pin in list(module.INPUTS) + list(module.OUTPUTS) + SUPPLIES if pin not in ports]
        if missing:
            raise BenchError(f"{name} in the netlist lacks the ports {', '.join(missing)}")
        if not chosen:
            raise BenchError(f"{name}: no state to measure")
        for state in chosen:
            check_state(name, module, state)
            index = len(copies)
            nets = {pin: "high" if state[pin] else "0" for pin in module.INPUTS}
            nets.update({pin: "0" for pin in GROUNDS})
            nets.update({"VPWR": f"supply_{index}", "VPB": f"well_{index}"})
            nets.update({pin: f"out_{index}_{pin.lower()}" for pin in module.OUTPUTS})
            unknown = [port for port in ports if port not in nets]
            if unknown:
                raise BenchError(f"{name} in the netlist has ports the bench does not know: {', '.join(unknown)}")
            lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {name}")
            lines.append(f"vsupply_{index} supply_{index} 0 {vdd!r}")
            lines.append(f"vwell_{index} well_{index} 0 {vdd!r}")
            names = {"supply": f"supply_{index}"}
            control += [f"let supply_{index} = -i(vsupply_{index})", f"print supply_{index}"]
            for pin in module.OUTPUTS:
                names[pin] = f"level_{index}_{pin.lower()}"
                control += [f"let {names[pin]} = v(out_{index}_{pin.lower()})", f"print {names[pin]}"]
            copies.append((name, state, names))
    text = spice.deck("\n".join(lines), "\n".join(control), title="leakage bench")
    return text, copies


def leakages(copies, found, vdd):
    """The leakage in W of every copy, each output checked at its level, and the copies below resolution.

    A supply current within RESOLUTION of zero counts as none.
    """
    modules = cell_modules()
    result, unresolved = {}, []
    for name, state, names in copies:
        module = modules[name]
        label = f"{name} at {state_name(module, state)}"
        try:
            for pin in module.OUTPUTS:
                expected = level(module, pin, state) * vdd
                if abs(found[names[pin]] - expected) > SETTLED * vdd:
                    raise BenchError(f"{label}: {pin} is at {found[names[pin]]:.4g} V, not at {expected:g} V")
            current = found[names["supply"]]
        except KeyError as error:
            raise BenchError(error.args[0]) from None
        if current <= -RESOLUTION:
            raise BenchError(f"{label}: VPWR takes {-current:.3g} A rather than giving it")
        key = name, state_name(module, state)
        if current < RESOLUTION:
            current = 0.0
            unresolved.append(key)
        result[key] = current * vdd
    return result, unresolved


def mean(values):
    if not values:
        raise BenchError("no state was measured")
    return sum(values) / len(values)


# the kit's figures

def read_json(path, what):
    text = read_text(path, what, BenchError)
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{what} {path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise BenchError(f"{what} {path} does not hold one object")
    return found


def power_unit(text, where):
    """Watts in one unit of a Liberty leakage_power_unit such as 1nW."""
    match = POWER_UNIT.match(str(text))
    if match is None:
        raise BenchError(f"{where}: leakage_power_unit {text!r} is not a number and a power unit")
    return float(match["size"]) * POWER[match["unit"]]


def kit_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"{where} is {value!r}, not a leakage")
    return float(value)


def kit_cell(folder, cell, corner, header_unit):
    """A kit cell's cell_leakage_power and per-state leakage_power groups, in W.

    The groups are a list of (when, value); it is empty where the cell's file gives none.
    """
    path = Path(folder) / cell / f"{KIT_LIBRARY}__{cell}__{corner}.lib.json"
    data = read_json(path, "the kit's Liberty data")
    unit = power_unit(data["leakage_power_unit"], path) if "leakage_power_unit" in data else header_unit
    if "cell_leakage_power" not in data:
        raise BenchError(f"{path} has no cell_leakage_power")
    total = kit_number(data["cell_leakage_power"], f"{path}: cell_leakage_power") * unit
    groups = data.get("leakage_power", [])
    if isinstance(groups, dict):
        groups = [groups]
    if not isinstance(groups, list):
        raise BenchError(f"{path}: leakage_power is neither a group nor a list of groups")
    found = []
    for group in groups:
        if not isinstance(group, dict) or not isinstance(group.get("when"), str) or "value" not in group:
            raise BenchError(f"{path}: the leakage_power group {group!r} lacks a when or a value")
        found.append((group["when"], kit_number(group["value"], f"{path}: leakage_power when {group['when']}") * unit))
    return total, found


def kit_state(groups, cell, levels):
    """The value of the one group whose condition holds at the true inputs' `levels`."""
    held = [value for when, value in groups if evaluate(when, levels)]
    if len(held) != 1:
        raise BenchError(f"the kit's {cell} has {len(held)} leakage_power groups that hold at {levels}")
    return held[0]


def kit_figures(folder, corner, name, module):
    """The kit's leakage of a compared cell in W, summed over its kit cells, for the cell and for each state.

    A state's figure is given only where every one of the kit cells gives one.
    """
    path = Path(folder) / f"{KIT_LIBRARY}__{corner}.corner.json"
    header = read_json(path, "the kit's corner header")
    if "leakage_power_unit" not in header:
        raise BenchError(f"{path} gives no leakage_power_unit")
    unit = power_unit(header["leakage_power_unit"], path)
    read = [kit_cell(folder, cell, corner, unit) for cell in KIT_CELLS[name]]
    total = sum(figure for figure, _ in read)
    by_state = {}
    if all(groups for _, groups in read):
        for state in states(module):
            levels = {true: state[true] for true, _ in pairs_of(module)}
            by_state[state_name(module, state)] = sum(kit_state(groups, cell, levels) for cell, (_, groups) in zip(KIT_CELLS[name], read))
    return total, by_state


def kit_corner(process, temp, vdd):
    """The kit's name of a corner, as in tt_025C_3v30 or ss_n40C_1v60."""
    degrees = round(temp)
    volts, hundredths = divmod(round(vdd * 100), 100)
    heat = f"n{-degrees:02d}C" if degrees < 0 else f"{degrees:03d}C"
    return f"{process}_{heat}_{volts}v{hundredths:02d}"


# the report

def pw(value):
    return f"{value * 1e12 + 0.0:.4g}"


def report(names, measured, kit, unresolved=()):
    """The figure lines: each state, the mean, the kit's figures and the ratio of the means."""
    modules = cell_modules()
    lines = []
    for name in names:
        module = modules[name]
        own = {state_name(module, state): measured[name, state_name(module, state)] for state in states(module)}
        total, by_state = kit[name]
        for state, value in own.items():
            lines.append(f"{name}_{state}_pw = {pw(value)}")
            if (name, state) in unresolved:
                lines.append(f"{name} at {state} draws less than {RESOLUTION * 1e15:g} fA from VPWR, the resolution, taken as none")
        average = mean(list(own.values()))
        lines.append(f"{name}_mean_pw = {pw(average)}")
        for state, value in by_state.items():
            lines.append(f"{name}_kit_{state}_pw = {pw(value)}")
        lines.append(f"{name}_kit_pw = {pw(total)}")
        if total <= 0:
            raise BenchError(f"the kit's figure for {name} is {total:g} W, so no ratio can be taken")
        lines.append(f"{name}_ratio = {average / total:.4g}")
    return lines


def measure(names, cells, header, netlist, folder, vdd, kit_folder, corner, gmin=GMIN):
    modules = cell_modules()
    kit = {name: kit_figures(kit_folder, corner, name, modules[name]) for name in names}
    plan = {name: states(modules[name]) for name in names}
    text, copies = deck(header, netlist, cells, plan, vdd, gmin)
    output = spice.run(text, folder)
    try:
        found = spice.figures(output)
    except ValueError as error:
        raise BenchError(f"ngspice output in {folder}: {error}") from None
    measured, unresolved = leakages(copies, found, vdd)
    return report(names, measured, kit, unresolved)


def setting(args, key):
    value = getattr(args, key)
    if value is None:
        value = os.environ.get(ENVIRONMENT[key])
    if not value:
        raise BenchError(f"{ENVIRONMENT[key]} is not set and --{key} is not given")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.checks.leakage")
    parser.add_argument("cells", nargs="*")
    for key, variable in ENVIRONMENT.items():
        parser.add_argument(f"--{key}", help=f"default ${variable}")
    parser.add_argument("--kit", default=str(KIT_FOLDER), help="folder of the kit's Liberty data")
    parser.add_argument("--kit-corner", help="the kit's corner, by default the one of the process, temp and vdd")
    parser.add_argument("--gmin", default=repr(GMIN), help="S")
    args = parser.parse_args(argv)
    try:
        names = list(dict.fromkeys(args.cells)) or list(KIT_CELLS)
        unknown = [name for name in names if name not in KIT_CELLS]
        if unknown:
            raise BenchError(f"{', '.join(unknown)} is not a compared cell: {', '.join(KIT_CELLS)}")
        header = setting(args, "header")
        read_text(header, "header", BenchError)
        netlist = setting(args, "netlist")
        text = read_text(netlist, "netlist", BenchError)
        try:
            cells = subcircuits(text)
        except BenchError as error:
            raise BenchError(f"{netlist}: {error}") from None
        folder = setting(args, "folder")
        vdd = positive(setting(args, "vdd"), "supply")
        gmin = positive(args.gmin, "gmin")
        corner = args.kit_corner
        if corner is None:
            try:
                temp = float(setting(args, "temp"))
            except ValueError:
                raise BenchError(f"temperature {setting(args, 'temp')!r} is not a number") from None
            corner = kit_corner(setting(args, "process"), temp, vdd)
        lines = measure(names, cells, Path(header).resolve(), Path(netlist).resolve(), folder, vdd, args.kit, corner, gmin)
    except (BenchError, spice.SpiceError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
