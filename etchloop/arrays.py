import argparse
import sys
from pathlib import Path

import klayout.db as db

from etchloop import template
from etchloop.layers import DBU, nm

TAP = "etchloop_hv__tap_1"
INV = "etchloop_hv__inv_1"
TIE = "etchloop_hv__tie_1"
FILL = "etchloop_hv__fill_{}"

# each row is (flip about its own lower edge, cells left to right); rows stack upward
# and alternate in flip, so neighbours meet mirrored about a shared rail
LAYOUTS = {
    "etchloop_hv__test_mirror_vgnd": [
        (True, [TAP, INV, TIE, FILL.format(2), INV, TAP]),
        (False, [TAP, TIE, INV, FILL.format(1), INV, TAP]),
    ],
    "etchloop_hv__test_mirror_vpwr": [
        (False, [TAP, INV, TIE, FILL.format(2), INV, TAP]),
        (True, [TAP, TIE, INV, FILL.format(1), INV, TAP]),
    ],
    "etchloop_hv__test_tap_above_below": [
        (False, [TAP, INV, FILL.format(1), TAP, FILL.format(1), TIE, INV, TAP]),
        (True, [TAP, TAP, INV, TAP, TIE, INV, TAP, TAP]),
        (False, [TAP, INV, TAP, FILL.format(2), TIE, TAP, INV, TAP]),
    ],
    "etchloop_hv__test_fill_between": [
        (False, [TAP, INV, FILL.format(1), TIE, FILL.format(2), INV, FILL.format(4), TIE, FILL.format(8), INV, TAP]),
    ],
}


def _read(layout, library, gds_folder, name):
    if name not in library:
        source = db.Layout()
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; build the cells first")
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        library[name] = cell
    return library[name]


def arrange(name, rows, gds_folder):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    library = {}
    instances = []
    for index, (flip, cells) in enumerate(rows):
        x = 0.0
        for cell_name in cells:
            cell = _read(layout, library, gds_folder, cell_name)
            width = cell.bbox_per_layer(layout.layer(235, 4)).width() * DBU
            y = index * template.ROW
            if flip:
                trans = db.Trans(db.Trans.M0, nm(template.snap(x)), nm(template.snap(y + template.ROW)))
            else:
                trans = db.Trans(nm(template.snap(x)), nm(template.snap(y)))
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            instances.append((cell_name, index, round(x, 3), flip))
            x += width
    return layout, top, instances


def build(root, names=None):
    root = Path(root)
    folder = root / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or LAYOUTS:
        layout, top, instances = arrange(name, LAYOUTS[name], root / "build" / "gds")
        top.flatten(-1, True)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
        print(f"built {name}: {len(instances)} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.arrays")
    parser.add_argument("layouts", nargs="*")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    build(args.root, args.layouts or None)


if __name__ == "__main__":
    sys.exit(main())
