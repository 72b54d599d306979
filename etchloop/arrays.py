import argparse
import sys
from pathlib import Path

import klayout.db as db

from etchloop import schematic, template
from etchloop.build import load_sizes
from etchloop.cells import cell_modules
from etchloop.layers import DBU, LAYERS, nm

TAP = "etchloop_hv__tap_1"
INV = "etchloop_hv__inv_1"
TIE = "etchloop_hv__tie_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
FILL = "etchloop_hv__fill_{}"
ABUTMENT = "etchloop_hv__test_abutment"
ABUTMENT_ROWS = 4

# each row is (flip about its own lower edge, cells left to right); rows stack upward
# and alternate in flip, so neighbours meet mirrored about a shared rail. A cell is
# its name, or (name, True) for the cell mirrored left to right in its place
LAYOUTS = {
    "etchloop_hv__test_mirror_vgnd": [
        (True, [TAP, INV, TIE, FILL.format(2), INV, AND2, XOR2, TAP]),
        (False, [TAP, TIE, XOR2, INV, FILL.format(1), AND2, INV, TAP]),
    ],
    "etchloop_hv__test_mirror_vpwr": [
        (False, [TAP, INV, TIE, FILL.format(2), INV, AND2, XOR2, TAP]),
        (True, [TAP, TIE, XOR2, INV, FILL.format(1), AND2, INV, TAP]),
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


def junctions(names):
    """A walk in which every ordered pair of cells, each as drawn or mirrored left to right, stands side by side once."""
    nodes = [(name, mirrored) for name in names for mirrored in (False, True)]
    unused = {node: list(reversed(nodes)) for node in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def sites(name, sizes):
    module = cell_modules()[name]
    return module.sites(name, sizes) if hasattr(module, "sites") else module.SITES


def abutment(sizes):
    """Rows of the abutment array, as wide as each other and closed by tap cells."""
    walk = junctions(sorted(cell_modules()))
    share = sum(sites(name, sizes) for name, _ in walk) / ABUTMENT_ROWS
    pieces, piece, width = [], [walk[0]], sites(walk[0][0], sizes)
    for node in walk[1:]:
        piece.append(node)
        width += sites(node[0], sizes)
        # a row ends on the cell that starts the next, so no pair is lost at the break
        if width >= share and len(pieces) < ABUTMENT_ROWS - 1:
            pieces.append(piece)
            piece, width = [node], sites(node[0], sizes)
    pieces.append(piece)
    widest = max(sum(sites(name, sizes) for name, _ in piece) for piece in pieces)
    rows = []
    for index, piece in enumerate(pieces):
        spare = widest - sum(sites(name, sizes) for name, _ in piece)
        padding = []
        for fill in (8, 4, 2, 1):
            count, spare = divmod(spare, fill)
            padding += [FILL.format(fill)] * count
        rows.append((index % 2 == 1, [TAP, *piece, *padding, TAP]))
    return rows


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
        for entry in cells:
            cell_name, mirrored = (entry, False) if isinstance(entry, str) else entry
            cell = _read(layout, library, gds_folder, cell_name)
            width = cell.bbox_per_layer(layout.layer(235, 4)).width() * DBU
            y = index * template.ROW
            if flip:
                trans = db.Trans(db.Trans.M0, nm(template.snap(x)), nm(template.snap(y + template.ROW)))
            else:
                trans = db.Trans(nm(template.snap(x)), nm(template.snap(y)))
            if mirrored:
                trans = trans * db.Trans(db.Trans.M90, nm(template.snap(width)), 0)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            instances.append((cell_name, index, round(x, 3), flip))
            x += width
    return layout, top, instances


def rails(rows):
    """The net of each rail line: every VGND is one net through the substrate and its P taps, each VPWR its own."""
    nets = {}
    for index, (flip, _) in enumerate(rows):
        low, high = (index + 1, index) if flip else (index, index + 1)
        nets[low] = "VGND"
        nets[high] = f"VPWR_{high}"
    return nets


def ports(rows):
    return ["VGND"] + sorted({net for net in rails(rows).values() if net != "VGND"})


def label(layout, top, rows, width):
    """Drop the cells' own labels and name each rail line on met1 once, at its left end."""
    for name in ("li1.label", "met1.label", "nwell.label", "pwell.label"):
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            top.shapes(index).clear()
    pins = layout.layer(*LAYERS["met1.pin"])
    texts = layout.layer(*LAYERS["met1.label"])
    half = template.RAIL_MET1_HALF
    for line, net in sorted(rails(rows).items()):
        y = line * template.ROW
        top.shapes(pins).insert(db.Box(0, nm(template.snap(y - half)), nm(template.snap(width)), nm(template.snap(y + half))))
        top.shapes(texts).insert(db.Text(net, db.Trans(nm(template.SITE / 2), nm(template.snap(y)))))


def netlist(name, rows, instances, sizes):
    """The array's schematic, written from each cell's topology and sizes with the rails of its row."""
    modules = cell_modules()
    nets = rails(rows)
    lines = [f"* {name}, written by etchloop.arrays from the cells' topology and cells/sizes.toml", f".subckt {name} {' '.join(ports(rows))}"]
    for number, (cell, row, _, flip) in enumerate(instances):
        low, high = (row + 1, row) if flip else (row, row + 1)
        supply = {"VGND": nets[low], "VNB": "VGND", "VPWR": nets[high], "VPB": nets[high]}
        rename = lambda net, number=number, supply=supply: supply.get(net, f"i{number}_{net}")
        lines += schematic.device_lines(cell, modules[cell], sizes.get(cell, {}), rename, prefix=f"i{number}_")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(root, names=None):
    root = Path(root)
    folder = root / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    sizes = load_sizes(root / "cells" / "sizes.toml")
    every = {**LAYOUTS, ABUTMENT: abutment(sizes)}
    for name in names or every:
        rows = every[name]
        layout, top, instances = arrange(name, rows, root / "build" / "gds")
        top.flatten(-1, True)
        label(layout, top, rows, top.bbox_per_layer(layout.layer(*LAYERS["prboundary"])).width() * DBU)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
        (folder / f"{name}.spice").write_text(netlist(name, rows, instances, sizes))
        print(f"built {name}: {len(instances)} cells, ports {' '.join(ports(rows))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.arrays")
    parser.add_argument("layouts", nargs="*")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    build(args.root, args.layouts or None)


if __name__ == "__main__":
    sys.exit(main())
