import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

GENERATOR = "etchloop.kitliberty"
COMMAND = "python -m etchloop.kitliberty"
LIBRARY = "sky130_fd_sc_hvl"
FOLDER = Path("tests/fixtures/sky130_fd_sc_hvl")
HEADER = f"{LIBRARY}__common.lib.json"
CORNER_HEADER = LIBRARY + "__{tag}.corner.json"

# the compared cells, then those that the block's synthesis may map onto
CELLS = (
    "inv_1", "and2_1", "nand2_1", "xor2_1", "xnor2_1", "conb_1",
    "a21o_1", "buf_1", "buf_4", "inv_2", "inv_4", "mux2_1",
)
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
CORNER = re.compile(r"^(?P<process>[a-z]{2})_(?:(?P<temp>\d{3})|n(?P<cold>\d{2}))C_(?P<volts>\d)v(?P<hundredths>\d{2})$")

# what an excerpt of the kit's corner header must give, beside its operating conditions
CORNER_KEYS = ("comp_attribute,voltage_map", "default_operating_conditions", "leakage_power_unit", "nom_temperature", "nom_voltage", "slew_derate_from_library")

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = DELAY_TABLES + POWER_TABLES
VARIABLES = {
    "lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
    "power_lut_template": ("input_transition_time", "total_output_net_capacitance"),
}
# the table sizes that a template's name ends with, 11x23 or 11
SIZE = re.compile(r"(\d+)(?:x(\d+))?$")

# library attributes that lead the header, in this order; the rest follow in file order
LEADING = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
)
REQUIRED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "comp_attribute,capacitive_load_unit")
# strings written without quotes
WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class KitLibertyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    tag: str
    process: str
    temp: float
    vdd: float

    @property
    def library(self):
        return f"{LIBRARY}__{self.tag}"


def corner_of(tag):
    match = CORNER.match(tag)
    if match is None:
        raise KitLibertyError(f"{tag} is not a corner name such as tt_025C_3v30")
    temp = int(match["temp"]) if match["temp"] else -int(match["cold"])
    vdd = int(match["volts"]) + int(match["hundredths"]) / 100
    return Corner(tag, match["process"], float(temp), vdd)


def cell_file(folder, cell, corner):
    return Path(folder) / cell / f"{LIBRARY}__{cell}__{corner.tag}.lib.json"


def read_json(path, shown):
    path = Path(path)
    if not path.is_file():
        raise KitLibertyError(f"{shown} is missing")
    try:
        found = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitLibertyError(f"{shown} is not JSON: {error}") from None
    if not isinstance(found, dict) or not found:
        raise KitLibertyError(f"{shown} holds no attributes")
    return found


# values

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitLibertyError(f"{where}: {value!r} is not a finite number")
    return value


def text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def simple(value, where):
    if isinstance(value, bool):
        return text(value)
    if isinstance(value, (int, float)):
        return finite(value, where)
    if isinstance(value, str):
        return value if WORD.match(value) else EscapedString(value)
    raise KitLibertyError(f"{where}: {value!r} is neither a number nor a string")


def numbers(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)


def row(values, where):
    return EscapedString(", ".join(text(finite(value, where)) for value in values))


# tables and templates

@dataclass(frozen=True)
class Template:
    kind: str
    name: str
    sizes: tuple


def index(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise KitLibertyError(f"{where} has no {key}")
    for value in values:
        finite(value, f"{where} {key}")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise KitLibertyError(f"{where}: {key} does not rise")
    return values


def table_group(kind, template, table, where, templates):
    """One lookup table, its indices and values checked against each other and against its template's name."""
    if not isinstance(table, dict):
        raise KitLibertyError(f"{where} is not a table")
    unknown = sorted(set(table) - {"index_1", "index_2", "values"})
    if unknown:
        raise KitLibertyError(f"{where} has unexpected entries {', '.join(unknown)}")
    first = index(table, "index_1", where)
    values = table.get("values")
    if not isinstance(values, list) or not values:
        raise KitLibertyError(f"{where} has no values")
    group = Group(kind, args=[template])
    if isinstance(values[0], list) or "index_2" in table:
        second = index(table, "index_2", where)
        if len(values) != len(first) or any(not isinstance(line, list) or len(line) != len(second) for line in values):
            raise KitLibertyError(f"{where}: the values are not {len(first)} rows of {len(second)}")
        sizes = (len(first), len(second))
        group.attributes += [
            Attribute("index_1", [row(first, where)]),
            Attribute("index_2", [row(second, where)]),
            Attribute("values", [row(line, where) for line in values]),
        ]
    else:
        if len(values) != len(first):
            raise KitLibertyError(f"{where}: {len(values)} values for {len(first)} index points")
        sizes = (len(first),)
        group.attributes += [Attribute("index_1", [row(first, where)]), Attribute("values", [row(values, where)])]
    named = SIZE.search(template)
    if named and tuple(int(size) for size in named.groups() if size) != sizes:
        raise KitLibertyError(f"{where}: the template {template} names another size than {' x '.join(map(str, sizes))}")
    family = "lu_table_template" if kind in DELAY_TABLES else "power_lut_template"
    known = templates.setdefault(template, Template(family, template, sizes))
    if known != Template(family, template, sizes):
        raise KitLibertyError(f"{where}: the template {template} also serves {' x '.join(map(str, known.sizes))} {known.kind} tables")
    return group


def template_group(template):
    group = Group(template.kind, args=[template.name])
    variables = VARIABLES[template.kind]
    for axis in range(1, len(template.sizes) + 1):
        group.attributes.append(Attribute(f"variable_{axis}", variables[axis - 1]))
    # placeholder indices, since every table gives its own, as in the kit's thin-oxide library
    for axis, size in enumerate(template.sizes, 1):
        group.attributes.append(Attribute(f"index_{axis}", [row(range(1, size + 1), template.name)]))
    return group


# groups

def groups(name, value, where, templates):
    """The Liberty groups of one JSON key: "kind,argument" or "kind" with an object or a list of objects."""
    kind, _, argument = name.partition(",")
    items = value if isinstance(value, list) else [value]
    if not items or not all(isinstance(item, dict) for item in items):
        raise KitLibertyError(f"{where}: {name} is neither an object nor a list of objects")
    if kind in TABLES:
        if not argument:
            raise KitLibertyError(f"{where}: the table {kind} names no template")
        if len(items) != 1:
            raise KitLibertyError(f"{where}: the table {kind} is a list")
        return [table_group(kind, argument, items[0], f"{where} {kind}", templates)]
    found = []
    for number, item in enumerate(items):
        place = f"{where} {kind}" + (f" {argument}" if argument else "") + (f" {number + 1}" if len(items) > 1 else "")
        group = Group(kind, args=[argument] if argument else [])
        for key, entry in item.items():
            if numbers(entry):
                group.attributes.append(Attribute(key, [row(entry, f"{place} {key}")]))
            elif isinstance(entry, (dict, list)):
                group.groups += groups(key, entry, place, templates)
            else:
                group.attributes.append(Attribute(key, simple(entry, f"{place} {key}")))
        complete(kind, item, place)
        found.append(group)
    return found


def complete(kind, item, where):
    needed = {
        "timing": ("related_pin", *DELAY_TABLES),
        "internal_power": POWER_TABLES,
        "leakage_power": ("value",),
        "pg_pin": ("voltage_name", "pg_type"),
        "pin": ("direction",),
    }.get(kind, ())
    present = {key.partition(",")[0] for key in item}
    missing = [key for key in needed if key not in present]
    if missing:
        raise KitLibertyError(f"{where} has no {', '.join(missing)}")


def cell_group(name, data, where, templates):
    if "area" not in data:
        raise KitLibertyError(f"{where} has no area")
    finite(data["area"], f"{where} area")
    group = Group("cell", args=[f"{LIBRARY}__{name}"])
    pins = {}
    for key, value in data.items():
        if isinstance(value, (dict, list)):
            made = groups(key, value, where, templates)
            group.groups += made
            if key.startswith("pin,"):
                pins[key.partition(",")[2]] = value
        else:
            group.attributes.append(Attribute(key, simple(value, f"{where} {key}")))
    if not pins:
        raise KitLibertyError(f"{where} has no pin")
    inputs = {pin for pin, value in pins.items() if value.get("direction") == "input"}
    for pin, value in pins.items():
        if value.get("direction") != "output":
            continue
        if "function" not in value:
            raise KitLibertyError(f"{where} pin {pin} is an output without a function")
        for kind in ("timing", "internal_power"):
            entries = value.get(kind, [])
            for entry in entries if isinstance(entries, list) else [entries]:
                if entry.get("related_pin") not in inputs:
                    raise KitLibertyError(f"{where} pin {pin}: a {kind} group is related to {entry.get('related_pin')!r}, which is no input")
    return group


def corner_group(excerpt, corner, where):
    """The attributes and operating conditions that the corner's header gives, held to the corner's name."""
    missing = [key for key in CORNER_KEYS + (f"operating_conditions,{corner.tag}",) if key not in excerpt]
    if missing:
        raise KitLibertyError(f"{where} has no {', '.join(missing)}")
    if excerpt["default_operating_conditions"] != corner.tag:
        raise KitLibertyError(f"{where} names the corner {excerpt['default_operating_conditions']!r}, not {corner.tag}")
    for key, named in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if abs(finite(excerpt[key], f"{where} {key}") - named) > 1e-9:
            raise KitLibertyError(f"{where} gives {key} {excerpt[key]}, where the corner's name gives {named:g}")
    pairs = excerpt["comp_attribute,voltage_map"]
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str) for pair in pairs):
        raise KitLibertyError(f"{where}: voltage_map is not a list of supply and level")
    voltages = {supply: finite(level, f"{where} voltage_map {supply}") for supply, level in pairs}
    conditions = Group("operating_conditions", args=[corner.tag])
    for key, value in excerpt[f"operating_conditions,{corner.tag}"].items():
        conditions.attributes.append(Attribute(key, simple(value, f"{where} operating_conditions {key}")))
    attributes = [Attribute(key, simple(excerpt[key], f"{where} {key}")) for key in ("nom_voltage", "nom_temperature", "slew_derate_from_library")]
    attributes.append(Attribute("default_operating_conditions", corner.tag))
    return EscapedString(excerpt["leakage_power_unit"]), voltages, attributes, conditions


def header_group(header, excerpt, corner, where, excerpt_where):
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise KitLibertyError(f"{where} has no {', '.join(missing)}")
    unit, corner_voltages, corner_attributes, conditions = corner_group(excerpt, corner, excerpt_where)
    library = Group("library", args=[corner.library])
    attributes = {}
    voltages = {}
    for key, value in header.items():
        kind, _, name = key.partition(",")
        if kind == "comp_attribute":
            if name == "voltage_map":
                if not isinstance(value, dict):
                    raise KitLibertyError(f"{where}: voltage_map is not an object")
                voltages.update({supply: finite(level, f"{where} voltage_map {supply}") for supply, level in value.items()})
            else:
                values = value if isinstance(value, list) else [value]
                attributes[name] = Attribute(name, [simple(item, f"{where} {name}") for item in values])
        elif isinstance(value, dict):
            library.groups += groups(key, value, where, {})
        elif isinstance(value, list):
            raise KitLibertyError(f"{where}: {key} is a list")
        else:
            attributes[key] = Attribute(key, simple(value, f"{where} {key}"))
    if "leakage_power_unit" in attributes:
        raise KitLibertyError(f"{where} gives a leakage power unit, where the corner's header gives it")
    attributes["leakage_power_unit"] = Attribute("leakage_power_unit", unit)
    for supply, level in corner_voltages.items():
        if supply in voltages and voltages[supply] != level:
            raise KitLibertyError(f"{excerpt_where} maps {supply} to {level}, where {where} maps it to {voltages[supply]}")
        voltages[supply] = level
    if voltages.get("VPWR") != corner.vdd:
        raise KitLibertyError(f"{excerpt_where} maps VPWR to {voltages.get('VPWR')}, not the corner's {corner.vdd:g} V")
    technology = attributes.pop("technology", None)
    if technology:
        library.attributes.append(technology)
    for key in LEADING:
        if key in attributes:
            library.attributes.append(attributes.pop(key))
    library.attributes += attributes.values()
    library.attributes += corner_attributes
    library.attributes += [Attribute("voltage_map", [supply, level]) for supply, level in sorted(voltages.items())]
    library.groups.insert(0, conditions)
    return library, set(voltages)


@dataclass
class Written:
    corner: Corner
    text: str
    sources: list


def convert(folder, tag, cells=CELLS, shown_folder=None):
    """The Liberty text of one corner from the header and every cell's file of that corner."""
    folder = Path(folder)
    shown_folder = Path(shown_folder) if shown_folder else folder
    corner = corner_of(tag)
    excerpt = CORNER_HEADER.format(tag=tag)
    library, voltages = header_group(
        read_json(folder / HEADER, shown_folder / HEADER), read_json(folder / excerpt, shown_folder / excerpt), corner, HEADER, excerpt)
    templates = {}
    made = []
    sources = [(shown_folder / HEADER).as_posix(), excerpt]
    for name in cells:
        path = cell_file(folder, name, corner)
        shown = cell_file(shown_folder, name, corner)
        data = read_json(path, shown)
        made.append(cell_group(name, data, path.name, templates))
        sources.append(shown.relative_to(shown_folder).as_posix())
        for group in made[-1].get_groups("pg_pin"):
            if str(group["voltage_name"]) not in voltages:
                raise KitLibertyError(f"{path.name}: the supply pin {group.args[0]} has no voltage in the voltage map")
    library.groups += [template_group(templates[name]) for name in sorted(templates)]
    library.groups += made
    lines = [f"/* {corner.library}.lib, written by {GENERATOR} ({COMMAND}) from the kit's Liberty data as JSON in"]
    lines += [f"   {sources[0]}", "   and, in that folder,"]
    lines += [f"   {source}" for source in sources[1:]]
    lines[-1] += "; not to be edited */"
    return Written(corner, "\n".join(lines) + f"\n{library}\n", sources)


def output_path(folder, corner):
    return Path(folder) / f"{corner.library}.lib"


def read_back(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitLibertyError(f"{where} cannot be read back: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="the fixture folder, relative to the root")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--check", action="store_true", help="compare the committed files with a fresh conversion and write nothing")
    args = parser.parse_args(argv)
    failed = 0
    for tag in CORNERS:
        try:
            written = convert(args.root / args.folder, tag, shown_folder=args.folder)
            read_back(written.text, written.corner.library)
        except KitLibertyError as error:
            print(f"{tag}: FAIL, {error}")
            failed += 1
            continue
        path = output_path(args.root / args.folder, written.corner)
        shown = output_path(args.folder, written.corner)
        if args.check:
            current = path.read_text() if path.is_file() else None
            if current != written.text:
                print(f"{shown}: FAIL, {'missing' if current is None else 'differs from a fresh conversion'}")
                failed += 1
            else:
                print(f"{shown}: ok, as converted from {len(written.sources)} files")
            continue
        path.write_text(written.text)
        print(f"wrote {shown} from {len(written.sources)} files")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
