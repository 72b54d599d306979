import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

LIBERTY = Path("lib/etchloop_hv__tt_025C_3v30.lib")

# the architecture's comparison point with the kit's cells, in ns and pF
SLEW = 0.2
LOAD = 0.010

TIME_UNIT = "1ns"
LOAD_UNIT = [1, "pf"]
AXES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    table: str
    when: str
    slew: float
    load: float
    value: float


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    rise: Entry
    fall: Entry


def nearest(index, target):
    # distances are rounded so that float noise cannot settle a tie, which
    # goes to the lower index
    return min(range(len(index)), key=lambda i: (round(abs(index[i] - target), 9), i))


def _text(value):
    return str(getattr(value, "value", value))


def _one(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise LibertyError(f"{where} has {len(values)} {key} attributes, not one")
    return values[0]


def _numbers(value, where):
    rows = value if isinstance(value, list) else [value]
    table = []
    for row in rows:
        text = _text(row).replace("\\\n", " ")
        try:
            numbers = [float(item) for item in text.split(",")]
        except ValueError:
            raise LibertyError(f"{where}: {text.strip()!r} is not a list of numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise LibertyError(f"{where}: {text.strip()!r} holds a number that is not finite")
        table.append(numbers)
    return table


def _index(table, template, key, where):
    own = table.get_attributes(key)
    value = own if own else template.get_attributes(key)
    if len(value) != 1:
        raise LibertyError(f"{where} has no single {key}, in the table or its template")
    rows = _numbers(value[0], f"{where} {key}")
    if len(rows) != 1 or not rows[0]:
        raise LibertyError(f"{where}: {key} is not one list of numbers")
    return rows[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(
            f"Liberty file {path} is missing: the Verilog models take their delays from it, "
            "and etchloop.characterise writes it"
        )
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise LibertyError(f"{path} is not readable as Liberty: {error}") from None
    if library.group_name != "library" or [_text(arg) for arg in library.args] != [path.stem]:
        raise LibertyError(f"{path} holds {library.group_name} {library.args}, not library ({path.stem})")
    where = f"{path}: library"
    time_unit = _text(_one(library, "time_unit", where))
    if time_unit != TIME_UNIT:
        raise LibertyError(f"{path}: time_unit is {time_unit}, not {TIME_UNIT}")
    load_unit = _one(library, "capacitive_load_unit", where)
    if isinstance(load_unit, list):
        load_unit = [item.lower() if isinstance(item, str) else item for item in load_unit]
    if load_unit != LOAD_UNIT:
        raise LibertyError(f"{path}: capacitive_load_unit is {load_unit}, not {LOAD_UNIT}")
    return library


def entry(library, timing, kind, where):
    """The value of one table of a timing group at the index nearest SLEW and LOAD."""
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise LibertyError(f"{where} has {len(tables)} {kind} tables, not one")
    table = tables[0]
    name = _text(table.args[0]) if table.args else ""
    templates = library.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise LibertyError(f"{where}: {kind} names template {name!r}, which the library does not define once")
    template = templates[0]
    axes = (_text(template.get("variable_1")), _text(template.get("variable_2")))
    if axes != AXES:
        raise LibertyError(f"{where}: template {name} has axes {axes}, not {AXES}")
    slews = _index(table, template, "index_1", f"{where} {kind}")
    loads = _index(table, template, "index_2", f"{where} {kind}")
    values = _numbers(_one(table, "values", f"{where} {kind}"), f"{where} {kind}")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        rows = ", ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: {kind} has rows of {rows} values, against {len(slews)} slews and {len(loads)} loads")
    row, column = nearest(slews, SLEW), nearest(loads, LOAD)
    value = values[row][column]
    if value < 0:
        raise LibertyError(f"{where}: {kind} is {value} ns at {slews[row]} ns and {loads[column]} pF, below zero")
    when = timing.get_attributes("when")
    return Entry(kind, _text(when[0]) if when else "", slews[row], loads[column], value)


def arcs(library, name, module, source):
    """Every input-to-output path of a cell, each edge at its slowest timing group."""
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        raise LibertyError(f"{source} has {len(cells)} cells named {name}, not one")
    found = {}
    for pin in cells[0].get_groups("pin"):
        output = _text(pin.args[0])
        for timing in pin.get_groups("timing"):
            where = f"{source}: {name} pin {output}"
            inputs = _text(_one(timing, "related_pin", where)).split()
            if not inputs:
                raise LibertyError(f"{where} has a timing group with an empty related_pin")
            where = f"{where} from {' '.join(inputs)}"
            edges = (entry(library, timing, "cell_rise", where), entry(library, timing, "cell_fall", where))
            for related in inputs:
                found.setdefault((related, output), []).append(edges)
    wanted = [(related, output) for output in module.OUTPUTS for related in module.INPUTS]
    unknown = sorted(set(found) - set(wanted))
    if unknown:
        raise LibertyError(f"{source}: {name} has arcs {unknown} that its Verilog model has no path for")
    missing = [arc for arc in wanted if arc not in found]
    if missing:
        raise LibertyError(f"{source}: {name} has no arc for {missing}")
    result = []
    for related, output in wanted:
        groups = found[related, output]
        # each edge at its slowest group, which for an XOR2 may be two different groups
        rise = max((edges[0] for edges in groups), key=lambda item: item.value)
        fall = max((edges[1] for edges in groups), key=lambda item: item.value)
        result.append(Arc(related, output, rise, fall))
    return result


def paths(path, modules):
    """Specify paths of every cell in modules that has inputs, read from one Liberty file."""
    library = read(path)
    return {name: arcs(library, name, module, path) for name, module in modules.items() if module.INPUTS}
