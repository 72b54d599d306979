import argparse
import sys
from pathlib import Path

import klayout.db as db

# the sky130 GDS numbers of the layers that the flow's DEF and the LEF abstracts carry
ROUTING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
DRAWING, PIN, LABEL = 20, 16, 5


class StreamError(Exception):
    pass


def layer_map():
    """KLayout's LEF/DEF map: wires and vias on drawing, pins on drawing and pin, their names on label."""
    lines = []
    for name, number in ROUTING.items():
        lines.append(f"{name} NET,SPNET,VIA,PIN,LEFPIN {number} {DRAWING}")
        lines.append(f"{name} PIN,LEFPIN {number} {PIN}")
        lines.append(f"{name} LEFPINNAME,PINNAME {number} {LABEL}")
    for name, (number, datatype) in CUTS.items():
        lines.append(f"{name} VIA {number} {datatype}")
    return "\n".join(lines) + "\n"


def stream(definition, lefs, cells, output, top):
    """The routed DEF as GDS, with each cell's LEF abstract replaced by the cell's own GDS."""
    for path in [definition, *lefs, *cells.values()]:
        if not Path(path).is_file():
            raise StreamError(f"{path} is missing")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    mapping = output.with_suffix(".map")
    mapping.write_text(layer_map())
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.map_file = str(mapping.resolve())
    config.produce_cell_outlines = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_regions = False
    config.produce_placement_blockages = False
    config.dbu = 0.001
    layout = db.Layout()
    layout.read(str(definition), options)
    if layout.cell(top) is None:
        raise StreamError(f"{definition} has no design {top}")
    placed = {cell.name for cell in layout.each_cell() if cell.name != top and not cell.name.startswith("VIA")}
    unknown = sorted(placed - set(cells))
    if unknown:
        raise StreamError(f"{definition} places cells with no GDS: {', '.join(unknown)}")
    for name in placed:
        layout.cell(name).clear()
    for name in sorted(placed):
        layout.read(str(cells[name]))
    for cell in layout.each_cell():
        if cell.name in placed and cell.is_empty():
            raise StreamError(f"{cells[cell.name]} holds no cell {cell.name}")
    orphans = [cell.name for cell in layout.top_cells() if cell.name != top]
    for name in orphans:
        layout.delete_cell(layout.cell(name).cell_index())
    layout.write(str(output))
    return sorted(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/gds.py")
    parser.add_argument("definition", type=Path, help="the routed DEF")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", action="append", default=[], help="technology LEF first, then the cells'")
    parser.add_argument("--cells", default="build/gds", type=Path, help="folder of the cells' GDS, one file a cell")
    args = parser.parse_args(argv)
    cells = {path.stem: path for path in sorted(args.cells.glob("*.gds"))}
    try:
        placed = stream(args.definition, args.lef, cells, args.output, args.top)
    except StreamError as error:
        print(f"gds: FAIL, {error}")
        return 1
    print(f"gds: wrote {args.output} with {len(placed)} cells: {', '.join(placed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
