import argparse
import json
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from etchloop.cells import cell_modules
from etchloop.checks import read_text
from etchloop.pcell import MODELS

# the kit's 3.3 V model range for both thick-oxide devices, in um
L_RANGE = (0.5, 20.0)
W_RANGE = (0.42, 1000.0)

# sizes agree when they are equal to the nanometre
TOLERANCE = 0.0005
# float slack at the range limits, far under the 5 nm grid
SLACK = 1e-9

NETLIST = "build/extracted/{}.spice"
SIZES = "cells/sizes.toml"
MANIFEST = "build/cells/{}.devices.json"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    label: str
    model: str
    gate: str
    ends: frozenset
    w: float
    l: float

    def nets(self, other):
        return self.gate == other.gate and self.ends == other.ends

    def describe(self):
        ends = "/".join(sorted(self.ends))
        return f"{short(self.model)} W {um(self.w)} L {um(self.l)} um, gate {self.gate}, drain/source {ends}"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def equal(a, b):
    return abs(a - b) < TOLERANCE


def inside(value, limits):
    return limits[0] - SLACK <= value <= limits[1] + SLACK


def numeric(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read(root, relative, what):
    return read_text(Path(root) / relative, what, CheckError, shown=relative)


def requested(name, module, text):
    try:
        sizes = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"sizes file {SIZES} is not TOML: {error}")
    table = sizes.get(name)
    if not isinstance(table, dict):
        raise CheckError(f"sizes file {SIZES} has no table [{name}]")
    fingers = []
    for device in module.topology(name):
        size = table.get(device.size)
        if not isinstance(size, dict):
            raise CheckError(f"sizes file {SIZES} has no size {device.size} for device {device.name}")
        count = size.get("fingers", 1)
        if not (numeric(size.get("w")) and numeric(size.get("l")) and isinstance(count, int) and not isinstance(count, bool) and count >= 1):
            raise CheckError(f"size {device.size} of {name} in {SIZES} needs numbers w and l and a whole fingers of 1 or more")
        ends = frozenset((device.drain, device.source))
        finger = Finger(device.name, MODELS[device.kind], device.gate, ends, float(size["w"]), float(size["l"]))
        fingers += [finger] * count
    return fingers


def unparsed(number, line, why):
    return CheckError(f"netlist line {number} is not understood ({why}): {line.strip()}")


def device(number, line):
    words = line.split()
    if len(words) < 6:
        raise unparsed(number, line, "too few terminals")
    label, drain, gate, source, _, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise unparsed(number, line, f"{word} is not a parameter")
        parameters[key.lower()] = value
    try:
        w, l = float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise unparsed(number, line, "no plain w and l in um")
    # Magic writes one line a finger; a line standing for several would be
    # counted as one
    if parameters.get("m", "1") != "1" or parameters.get("nf", "1") != "1":
        raise unparsed(number, line, "m or nf other than 1")
    return Finger(label, model, gate, frozenset((drain, source)), w, l)


def extracted(name, text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    fingers = []
    state = "before"
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and state == "before":
            if len(words) < 2 or words[1] != name:
                raise unparsed(number, line, f"not the subcircuit {name}")
            state = "inside"
        elif head == ".ends" and state == "inside":
            state = "after"
        elif head.startswith("x") and state == "inside":
            fingers.append(device(number, line))
        elif head.startswith("c") and state == "inside" and len(words) == 4:
            try:
                float(words[3])
            except ValueError:
                raise unparsed(number, line, "capacitance is not a number")
        else:
            raise unparsed(number, line, "unexpected line")
    if state != "after":
        raise CheckError(f"netlist {NETLIST.format(name)} has no complete .subckt {name}")
    if not fingers:
        raise CheckError(f"netlist {NETLIST.format(name)} holds no devices")
    return fingers


def manifest(name, text):
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"manifest {MANIFEST.format(name)} is not JSON: {error}")
    if not (isinstance(record, dict) and record.get("cell") == name and isinstance(record.get("fingers"), list)):
        raise CheckError(f"manifest {MANIFEST.format(name)} is not the device record of {name}")
    entries = record["fingers"]
    for entry in entries:
        if not (isinstance(entry, dict) and isinstance(entry.get("device"), str) and isinstance(entry.get("model"), str)):
            raise CheckError(f"manifest {MANIFEST.format(name)} has a finger without device and model: {entry}")
    return [(entry["device"], entry["model"]) for entry in entries]


def pair(asked, found):
    problems = []
    left = list(found)
    unpaired = []
    # exact pairs first, so that a finger off in size is set against a finger
    # of its own device rather than a sound one
    for finger in asked:
        match = next((f for f in left if f.nets(finger) and f.model == finger.model and equal(f.w, finger.w) and equal(f.l, finger.l)), None)
        if match:
            left.remove(match)
        else:
            unpaired.append(finger)
    for finger in unpaired:
        match = next((f for f in left if f.nets(finger) and f.model == finger.model), None)
        match = match or next((f for f in left if f.nets(finger)), None)
        if match is None:
            problems.append(f"missing {finger.label} ({finger.describe()})")
            continue
        left.remove(match)
        if match.model != finger.model:
            problems.append(f"wrong type: {match.label} is {short(match.model)}, {finger.label} asks {short(finger.model)}")
        if not equal(match.w, finger.w):
            problems.append(f"W off: {match.label} has W {um(match.w)} um, {finger.label} asks {um(finger.w)} um")
        if not equal(match.l, finger.l):
            problems.append(f"L off: {match.label} has L {um(match.l)} um, {finger.label} asks {um(finger.l)} um")
    problems += [f"extra {f.label} ({f.describe()})" for f in left]
    return problems


def ranges(fingers, source):
    problems = []
    for finger in fingers:
        if not inside(finger.w, W_RANGE):
            problems.append(f"out of range: {finger.label} {source} W {um(finger.w)} um, model range {W_RANGE[0]:g} to {W_RANGE[1]:g} um")
        if not inside(finger.l, L_RANGE):
            problems.append(f"out of range: {finger.label} {source} L {um(finger.l)} um, model range {L_RANGE[0]:g} to {L_RANGE[1]:g} um")
    return problems


def drawn(asked, entries):
    problems = []
    wanted = Counter(finger.label for finger in asked)
    models = {finger.label: finger.model for finger in asked}
    for device, model in entries:
        if device not in models:
            problems.append(f"manifest names {device}, which the topology lacks")
        elif model != models[device]:
            problems.append(f"manifest gives {device} as {short(model)}, topology asks {short(models[device])}")
    have = Counter(device for device, _ in entries)
    for device, count in wanted.items():
        if have[device] != count:
            problems.append(f"manifest has {have[device]} fingers of {device}, topology and sizes ask {count}")
    return problems


def check(root, name, module):
    """Problems found in one cell, and a summary for a cell without any."""
    if not module.topology(name):
        raise CheckError("the topology has no devices to check")
    asked = requested(name, module, read(root, SIZES, "sizes file"))
    found = extracted(name, read(root, NETLIST.format(name), "netlist"))
    entries = manifest(name, read(root, MANIFEST.format(name), "manifest"))
    problems = ranges(dict.fromkeys(asked), "asks") + ranges(found, "has") + pair(asked, found) + drawn(asked, entries)
    devices = len({finger.label for finger in asked})
    return list(dict.fromkeys(problems)), f"{devices} devices in {len(asked)} fingers matched"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.checks.devices")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    modules = cell_modules()
    names = args.cells or sorted(name for name, module in modules.items() if module.topology(name))
    if not names:
        print("no cell has devices to check")
        return 1
    failed = 0
    for name in names:
        try:
            if name not in modules:
                raise CheckError("not a cell of etchloop.cells")
            problems, summary = check(args.root, name, modules[name])
        except CheckError as error:
            problems = [str(error)]
        if problems:
            failed += 1
            print(f"{name}: FAIL, " + "; ".join(problems))
        else:
            print(f"{name}: ok, {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
