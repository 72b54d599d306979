from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import textwrap
from pathlib import Path

DECK = "deck.spice"
LOG = "ngspice.log"

# The combined models set `.option scale=1.0u` themselves, so W and L are
# given in um and nothing besides the thread count is needed in ngspice 45.
# The kit's own spinit adds `ngbehavior=hsa` and `ng_nomodcheck`. They moved
# the unit currents by less than 2 ppm and did not shorten the load.
SPICEINIT = "set num_threads=1\n"

# ngspice exits 0 after most of these, so the log is read as well.
FAULTS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname"),
    re.compile(r"\bmeas\b.*\bfailed!"),
    re.compile(r"simulation\(s\) aborted|simulation aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"is not a valid .* line"),
    re.compile(r"can't find model"),
    re.compile(r"no such command"),
    re.compile(r"undefined parameter|expression err|cannot compute substitute", re.IGNORECASE),
    re.compile(r"is not available or has zero length"),
)

# lines of context kept around a fault line, and the most lines quoted
LINES_BEFORE = 1
LINES_AFTER = 2
QUOTED_LINES = 40

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_\-][^\s=]*)\s*=\s*(?P<value>\S*)(?P<rest>.*)$")
# .meas appends fields such as "at=  1.7e-08" or "targ= ... trig= ..."
MEASURE_FIELDS = re.compile(r"^(\s+[A-Za-z]\w*=\s*\S+)*\s*$")


class SpiceError(RuntimeError):
    pass


class Figures(dict):
    def __missing__(self, name):
        printed = ", ".join(sorted(self)) or "none"
        raise KeyError(f"no figure {name!r} in the ngspice output (printed: {printed})")


def models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's combined models cannot be found")
    kit = os.environ.get("PDK") or "sky130A"
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the combined model library {path} does not exist (PDK_ROOT={root}, PDK={kit})")
    return path


def section_lines(section, path=None):
    """The .param and .include lines of one section of the combined models, with absolute paths.

    Including the section's files loads the models in under a second, where
    ngspice's own .lib of the same section takes about 9 s.
    """
    path = Path(path) if path else models()
    if not path.is_file():
        raise SpiceError(f"the model library {path} is missing")
    lines = []
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if not inside:
            inside = head == ".lib" and words[1:] == [section]
            continue
        if head == ".endl":
            if not lines:
                raise SpiceError(f"section {section} of {path} is empty")
            return lines
        if head == ".param":
            lines.append(line.strip())
        elif head == ".include" and len(words) == 2:
            included = path.parent / words[1].strip("\"'")
            if not included.is_file():
                raise SpiceError(f"line {number} of {path} includes {included}, which is missing")
            lines.append(f'.include "{included}"')
        else:
            raise SpiceError(f"line {number} of {path}, in section {section}, is not understood: {line.strip()}")
    if inside:
        raise SpiceError(f"section {section} of {path} has no .endl")
    raise SpiceError(f"{path} has no section {section}")


def library(section: str) -> str:
    return f'.lib "{models()}" {section}'


def deck(netlist: str, *blocks: str, section: str | None = None, title: str = "etchloop run") -> str:
    """Deck text with one .control block that runs `blocks` in order.

    Each block is a run or a loop of runs (op, dc, tran, alter, alterparam,
    foreach). Keep them in one deck for one corner section, because loading a
    section's models costs far more than a transient of a cell. Every figure
    printed must have its own name, since `figures` refuses a name printed
    twice. The deck ends with `quit`, so batch mode does not run the netlist's
    own analyses once more.
    """
    lines = [f"* {title}"]
    if section is not None:
        lines.append(library(section))
    lines.append(textwrap.dedent(netlist).strip())
    lines.append(".control")
    lines.extend(textwrap.dedent(block).strip() for block in blocks)
    lines.extend(["quit", ".endc", ".end", ""])
    return "\n".join(lines)


def run(deck: str, folder: str | os.PathLike) -> str:
    """Run `deck` in `folder` with one thread and return what ngspice printed.

    The folder belongs to this run alone. Raises SpiceError when ngspice is
    missing, exits non-zero or its log shows an error, an unknown model, a
    syntax fault or a failed measure.
    """
    folder = Path(folder)
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")

    # run folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(deck)

    # one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(
        [program, "-b", DECK],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        errors="replace",
    )
    # stdout and stderr are kept apart because a merged stream can splice
    # an error message into the middle of a printed figure
    text = done.stdout + done.stderr
    (folder / LOG).write_text(text)

    # judge the log
    quoted = (_fault_lines(done.stderr) + _fault_lines(done.stdout))[:QUOTED_LINES]
    if done.returncode != 0 or quoted:
        if not quoted:
            quoted = text.splitlines()[-QUOTED_LINES:]
        raise SpiceError(
            f"ngspice failed in {folder} (exit code {done.returncode}):\n" + "\n".join(quoted)
        )
    return text


def _fault_lines(text: str) -> list[str]:
    lines = text.splitlines()
    kept: list[int] = []
    for number, line in enumerate(lines):
        if line.startswith("Circuit:"):
            continue
        if any(pattern.search(line) for pattern in FAULTS):
            for index in range(max(number - LINES_BEFORE, 0), min(number + LINES_AFTER + 1, len(lines))):
                if index not in kept and lines[index].strip():
                    kept.append(index)
    return [lines[index] for index in kept]


def figures(text: str) -> Figures:
    """Every `name = number` line of ngspice output, as floats.

    These are the lines that .meas, print of a scalar and `echo name = $&v`
    write. A figure line whose value is not one finite number, or a name
    printed twice, raises ValueError. A name that was not printed raises
    KeyError on lookup.
    """
    found = Figures()
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value, rest = match.group("name", "value", "rest")
        try:
            result = float(value)
        except ValueError:
            raise ValueError(f"line {number}: figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(result) or not MEASURE_FIELDS.match(rest):
            raise ValueError(f"line {number}: figure {name} is not one finite number: {line.strip()!r}")
        if name in found:
            raise ValueError(f"line {number}: figure {name} printed twice")
        found[name] = result
    return found
