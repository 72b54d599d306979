import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from etchloop import template  # noqa: E402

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


def technology(text, source):
    """The kit's technology LEF with this template's site and the pitches of li1, met1 and met2."""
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
        return f"LAYER {name}\n{body}END {name}\n"

    text = LAYER.sub(replace, text)
    missing = sorted((set(PITCHES) | set(KIT_LAYERS)) - found)
    if missing:
        raise PlatformError(f"{source} has no routing layer {', '.join(missing)}")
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
