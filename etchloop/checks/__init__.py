import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from etchloop.layers import DBU, LAYERS

# every GDSII stream opens with its HEADER record: length 6, type 0, data type 2
GDS_HEADER = b"\x00\x06\x00\x02"
# the 5 nm grid in database units
GRID = 5


def um(units):
    return f"{units * DBU:.3f}".rstrip("0").rstrip(".")


def read_text(path, what, error, shown=None):
    """The text of a file a check needs, or `error` when it is missing, not text or empty."""
    shown = shown or path
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {shown} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise error(f"{what} {shown} is not text") from None
    if not text.strip():
        raise error(f"{what} {shown} is empty")
    return text


def read_layout(path, error, shown=None):
    """A GDS file read into a layout, or `error` when it is missing, not GDS or unreadable."""
    shown = shown or path
    path = Path(path)
    if not path.is_file():
        raise error(f"layout {shown} is missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise error(f"layout {shown} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"layout {shown} cannot be read: {problem}") from None
    return layout


def shapes(layout, cell, layer, error, shown):
    """The merged shapes of `layer` in `cell` and below, or `error` when one lies off the 5 nm grid."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    off = region.grid_check(GRID, GRID)
    if not off.is_empty():
        point = next(iter(off.each())).first.p1
        raise error(f"layout {shown} has {layer} off the 5 nm grid at x {um(point.x)}, y {um(point.y)} um")
    return region


def run_sta(script, folder, root, error, limit, name="run.tcl"):
    """Runs one OpenSTA script from `root` and returns what it printed; an error, a warning or a critical message fails it."""
    program = shutil.which("sta")
    if program is None:
        raise error("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(script)
    log = folder / "sta.log"
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run([program, "-no_splash", "-no_init", "-exit", str(path.resolve())], cwd=root,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace", timeout=limit)
    except subprocess.TimeoutExpired:
        raise error(f"sta did not finish {path} within {limit} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    problems = [line for line in output.splitlines() if line.startswith(("Error", "Warning", "Critical"))]
    if done.returncode or problems:
        quoted = problems[:5] or output.strip().splitlines()[-3:] or ["no output"]
        raise error(f"sta failed on {path} with exit code {done.returncode}: {'; '.join(quoted)} (log {log})")
    return output


# the line that opens each section a project's sta script prints
STA_MARKER = "== "


def sta_sections(text, names, error):
    """The text after each marker line of an sta run, refusing a missing, repeated, unknown or misplaced section."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith(STA_MARKER):
            name = line[len(STA_MARKER):].strip()
            if name not in names or name in found:
                raise error(f"the sta output has an unexpected section marker {line!r}")
            found[name] = []
            current = name
        elif current is not None:
            found[current].append(line)
        elif line.strip():
            raise error(f"the sta output opens with a line outside every section: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the sta output has no {', '.join(missing)} section")
    if list(found) != list(names):
        raise error("the sta output gives its sections out of order")
    return {name: "\n".join(lines) for name, lines in found.items()}


# the units that the scripts set with set_cmd_units and read back
STA_UNITS = {"time": "1ns", "capacitance": "1pF"}

# a missing cell is linked as a black box without a Liberty cell
STA_LINK_CHECK = """\
foreach instance [get_cells *] {
  if {[get_lib_cells -quiet -of_objects $instance] eq ""} {
    puts "unlinked [get_full_name $instance] [get_property $instance ref_name]"
  }
}"""


def sta_units(text, error):
    """Refuses a report_units section that does not give ns and pF."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2:
            found[words[0]] = words[1]
    for quantity, unit in STA_UNITS.items():
        if found.get(quantity) != unit:
            raise error(f"sta reports {quantity} in {found.get(quantity, 'no unit')}, not {unit}")


def sta_links(text, error):
    """Refuses any instance that the link check lists as unlinked, and any line it cannot read."""
    unlinked = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] != "unlinked" or len(words) != 3:
            raise error(f"link report line not understood: {line.strip()}")
        unlinked.append(f"{words[1]} ({words[2]})")
    if unlinked:
        raise error(f"{len(unlinked)} instances have no Liberty cell: {', '.join(unlinked[:5])}")
