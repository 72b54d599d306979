import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from etchloop import rules, template  # noqa: E402

GENERATOR = "block/platform.py"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TECH_LEF = "etchloop_hv.tlef"
TRACKS = "tracks.tcl"

# the template's own pitches, as (x pitch, x offset, y pitch, y offset); the
# other layers keep the kit's
PITCHES = {
    "li1": (template.LI1_PITCH, template.LI1_OFFSET, template.MET1_PITCH, template.MET1_OFFSET),
    "met1": (template.LI1_PITCH, template.LI1_OFFSET, template.MET1_PITCH, template.MET1_OFFSET),
    "met2": (template.LI1_PITCH, template.LI1_OFFSET, template.MET1_PITCH, template.MET1_OFFSET),
}
KIT_LAYERS = ("met3", "met4", "met5")
LAYER = re.compile(r"^LAYER (\S+)\n(.*?)^END \1\n", re.MULTILINE | re.DOTALL)
VIA = re.compile(r"^(VIA|VIARULE) (\S+)( DEFAULT| GENERATE)?\n(.*?)^END \2\n", re.MULTILINE | re.DOTALL)

# The router draws li1, mcon, met1 and via shapes that the margin deck holds to
# the drawn values of etchloop/rules.toml, as it holds the cells. Each entry is
# (the kit's text in the layer, the rules whose drawn values replace its numbers).
LAYER_RULES = {
    "li1": [("WIDTH 0.17 ;", ["li.1"]), ("WIDTH 0 0.17 ;", ["li.3"])],
    "mcon": [("SPACING 0.19 ;", ["ct.2"]), ("ENCLOSURE BELOW 0 0 ;", ["ct.4", "ct.4"]), ("ENCLOSURE ABOVE 0.03 0.06 ;", ["m1.4", "m1.5"])],
    "met1": [("WIDTH 0.14 ;", ["m1.1"]), ("WIDTH 0 0.14", ["m1.2"])],
    "via": [("SPACING 0.17 ;", ["via.2"]), ("ENCLOSURE BELOW 0.055 0.085 ;", ["via.4a", "via.5a"])],
}
# the enclosures of the kit's own vias, by via prefix, layer and kit value
VIA_RULES = {
    "L1M1": {"cut": "ct.1", "spacing": "ct.2", "li1": {0.0: "ct.4"}, "met1": {0.03: "m1.4", 0.06: "m1.5"}},
    "M1M2": {"cut": "via.1a", "spacing": "via.2", "met1": {0.055: "via.4a", 0.085: "via.5a"}},
}
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


class PlatformError(Exception):
    pass


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlatformError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root) / KIT_LEF


def site():
    return "\n".join([
        f"SITE {template.SITE_NAME}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {template.SITE:.2f} BY {template.ROW:.2f} ;",
        f"END {template.SITE_NAME}",
        "",
    ])


def pitched(body, name):
    """A routing layer's body with the template's pitch and offset in its own direction."""
    x_pitch, x_offset, y_pitch, y_offset = PITCHES[name]
    vertical = re.search(r"DIRECTION VERTICAL", body) is not None
    pitch, offset = (x_pitch, x_offset) if vertical else (y_pitch, y_offset)
    for key, value in (("PITCH", pitch), ("OFFSET", offset)):
        body, count = re.subn(rf"^(\s*){key} [^;]*;", rf"\g<1>{key} {value:g} ;", body, count=1, flags=re.MULTILINE)
        if count != 1:
            raise PlatformError(f"layer {name} of the kit's technology LEF has no {key}")
    return body


def ruled(text, replacements):
    """`text` with each listed phrase's numbers replaced by drawn values, each phrase found once."""
    for phrase, names in replacements:
        if text.count(phrase) != 1:
            raise PlatformError(f"the kit's technology LEF holds {phrase!r} {text.count(phrase)} times, not once")
        numbers = NUMBER.findall(phrase)
        values = [f"{rules.drawn(name):g}" for name in names]
        if len(numbers) < len(values):
            raise PlatformError(f"{phrase!r} has fewer numbers than rules {names}")
        kept = numbers[:len(numbers) - len(values)]
        words = NUMBER.split(phrase)
        new = "".join(word + number for word, number in zip(words, kept + values)) + words[-1]
        text = text.replace(phrase, new)
    return text


def enclosed(kind, name, body):
    """A via or via rule of the kit with the drawn enclosures, cut spacing kept at the drawn value."""
    table = VIA_RULES[name[:4]]
    half = rules.drawn(table["cut"]) / 2
    layer = None
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer in table and kind == "VIA":
            values = [float(word) for word in words[1:5]]
            line = "  RECT " + " ".join(f"{_grown(value, half, table[layer], name):g}" for value in values) + " ;"
        elif words[:1] == ["ENCLOSURE"] and layer in table:
            values = [float(word) for word in words[1:3]]
            line = "  ENCLOSURE " + " ".join(f"{_drawn(value, table[layer], name):g}" for value in values) + " ;"
        elif words[:1] == ["SPACING"] and kind == "VIARULE":
            pitch = round(2 * half + rules.drawn(table["spacing"]), 3)
            line = f"  SPACING {pitch:g} BY {pitch:g} ;"
        lines.append(line)
    return "\n".join(lines) + "\n"


def _drawn(value, table, name):
    for kit, rule in table.items():
        if abs(value - kit) < 1e-6:
            return rules.drawn(rule)
    raise PlatformError(f"via {name} has an enclosure of {value} um, which no rule of the margins names")


def _grown(value, half, table, name):
    size = round(abs(value) - half, 4)
    grown = round(half + _drawn(size, table, name), 4)
    return grown if value > 0 else -grown


def technology(text, source):
    """The kit's technology LEF with this template's site, the pitches of li1, met1 and met2, and the drawn values of the margins."""
    if "END LIBRARY" not in text or "UNITS" not in text:
        raise PlatformError(f"{source} is not a technology LEF")
    found = set()

    def replace(match):
        name, body = match.group(1), match.group(2)
        if name in PITCHES:
            found.add(name)
            body = pitched(body, name)
        elif name in KIT_LAYERS:
            found.add(name)
        if name in LAYER_RULES:
            body = ruled(body, LAYER_RULES[name])
        return f"LAYER {name}\n{body}END {name}\n"

    def replace_via(match):
        kind, name, mode, body = match.group(1), match.group(2), match.group(3) or "", match.group(4)
        if name[:4] in VIA_RULES:
            found.add(name[:4])
            body = enclosed(kind, name, body)
        return f"{kind} {name}{mode}\n{body}END {name}\n"

    text = LAYER.sub(replace, text)
    text = VIA.sub(replace_via, text)
    missing = sorted((set(PITCHES) | set(KIT_LAYERS) | set(VIA_RULES)) - found)
    if missing:
        raise PlatformError(f"{source} has no layer or via {', '.join(missing)}")
    first = text.index("\nLAYER ")
    header = f"# written by {GENERATOR} from the kit's {KIT_LEF}, with the etchloop_hv site and track pitches\n"
    return header + text[:first + 1] + site() + "\n" + text[first + 1:]


def tracks(text):
    """make_tracks for every routing layer, at the pitches that the technology LEF gives."""
    lines = []
    for match in LAYER.finditer(text):
        name, body = match.group(1), match.group(2)
        if "TYPE ROUTING" not in body:
            continue
        pitch = re.search(r"^\s*PITCH ([\d.]+)", body, re.MULTILINE)
        offset = re.search(r"^\s*OFFSET ([\d.]+)", body, re.MULTILINE)
        if name in PITCHES:
            x_pitch, x_offset, y_pitch, y_offset = PITCHES[name]
        elif pitch and offset:
            x_pitch = y_pitch = float(pitch.group(1))
            x_offset = y_offset = float(offset.group(1))
        else:
            raise PlatformError(f"routing layer {name} has no pitch or offset")
        lines.append(f"make_tracks {name} -x_offset {x_offset:g} -x_pitch {x_pitch:g} -y_offset {y_offset:g} -y_pitch {y_pitch:g}")
    return "\n".join(lines) + "\n"


def write(folder, source=None):
    source = Path(source) if source else kit_lef()
    if not source.is_file():
        raise PlatformError(f"the kit's technology LEF {source} is missing")
    lef = technology(source.read_text(), source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TECH_LEF).write_text(lef)
    (folder / TRACKS).write_text(f"# written by {GENERATOR}\n" + tracks(lef))
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/platform.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--source", help="the kit's technology LEF, by default from $PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        write(args.folder, args.source)
    except PlatformError as error:
        print(f"platform: FAIL, {error}")
        return 1
    print(f"platform: wrote {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
