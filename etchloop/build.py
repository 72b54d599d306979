import argparse
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from etchloop import delays, schematic, template, views
from etchloop.cells import cell_modules
from etchloop.layers import DBU


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizes file {path} is missing")
    return tomllib.loads(path.read_text())


def draw(name, module, sizes):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, name, module.sites(name, sizes) if hasattr(module, "sites") else module.SITES)
    manifest = module.draw(canvas, sizes.get(name, {}))
    if getattr(module, "TEMPLATE", True):
        template.frame(canvas)
    canvas.cell.flatten(-1, True)
    return canvas, manifest or []


def build(root, names=None, sizes_file="cells/sizes.toml"):
    root = Path(root)
    sizes = load_sizes(root / sizes_file)
    modules = cell_modules()
    # views go to build/views; make views copies them over the committed ones in cells/
    folder = root / "build" / "views"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{template.SITE_NAME}.lef").write_text(views.site_lef())
    for name in names or sorted(modules):
        module = modules[name]
        canvas, manifest = draw(name, module, sizes)
        gds = root / "build" / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(canvas.cell.cell_index())
        canvas.layout.write(str(gds), options)
        record = root / "build" / "cells" / f"{name}.devices.json"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps({"cell": name, "fingers": manifest}, indent=1) + "\n")
        (folder / f"{name}.spice").write_text(schematic.netlist(name, module, sizes.get(name, {})))
        (folder / f"{name}.lef").write_text(views.lef(name, module, canvas.cell))
        print(f"built {name}: {canvas.width:.2f} x {template.ROW} um")


def models(root, names=None, liberty=None):
    """Write the Verilog models into build/views, with delays from the tt Liberty file."""
    root = Path(root)
    liberty = Path(liberty) if liberty else root / delays.LIBERTY
    modules = cell_modules()
    chosen = {name: modules[name] for name in names or sorted(modules)}
    arcs = delays.paths(liberty, chosen) if any(module.INPUTS for module in chosen.values()) else {}
    try:
        source = liberty.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        source = liberty.as_posix()
    folder = root / "build" / "views"
    folder.mkdir(parents=True, exist_ok=True)
    for name, module in chosen.items():
        (folder / f"{name}.v").write_text(views.verilog(name, module, arcs.get(name, ()), source))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    # the layouts come first, so that a missing Liberty file leaves them to extract and characterise
    build(args.root, args.cells or None)
    try:
        models(args.root, args.cells or None)
    except (FileNotFoundError, delays.LibertyError) as error:
        raise SystemExit(f"etchloop.build: {error}")


if __name__ == "__main__":
    sys.exit(main())
