import argparse
import os
import sys
from pathlib import Path

from etchloop.checks import read_text

KIT_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
FULL_DECK = "build/drc/sky130A_feol.lydrc"

# the only two lines that differ from the kit's deck: its front-end rules on,
# and one thread a KLayout run
FEOL = {"FEOL    = false": "FEOL    = true"}
THREADS = {"threads(4)": "threads(1)"}
SWITCHES = {**FEOL, **THREADS}


class DeckWriteError(Exception):
    pass


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckWriteError("PDK_ROOT is not set")
    return Path(root) / KIT_DECK


def switched(text, source, switches=SWITCHES):
    for old, new in switches.items():
        count = text.count(old)
        if count != 1:
            raise DeckWriteError(f"kit deck {source} holds {old!r} {count} times, not once")
        text = text.replace(old, new)
    return text


def write(source, target, switches=SWITCHES):
    """A copy of the kit's full deck with only the switches changed."""
    text = read_text(source, "kit deck", DeckWriteError)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(switched(text, source, switches))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.checks.fulldeck")
    parser.add_argument("--source", help="the kit's deck, by default from $PDK_ROOT")
    parser.add_argument("--target", default=FULL_DECK)
    args = parser.parse_args(argv)
    try:
        target = write(args.source or kit_deck(), args.target)
    except DeckWriteError as error:
        print(f"full deck: FAIL, {error}")
        return 1
    print(f"full deck: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
