from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from etchloop import arrays, build, template
from etchloop.cells import cell_modules
from etchloop.layers import DBU, LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(cell_modules())
SIZES = build.load_sizes(ROOT / "cells" / "sizes.toml")
ROWS = arrays.abutment(SIZES)


def entry(cell):
    return (cell, False) if isinstance(cell, str) else cell


def neighbours(rows):
    return [(entry(left), entry(right)) for _, cells in rows for left, right in zip(cells, cells[1:])]


def test_every_ordered_pair_of_cells_meets_in_every_flip():
    oriented = [(name, mirrored) for name in CELLS for mirrored in (False, True)]
    met = set(neighbours(ROWS))
    missing = [pair for pair in product(oriented, repeat=2) if pair not in met]
    assert len(oriented) == 2 * 9
    assert missing == []


def test_walk_takes_each_pair_once():
    walk = arrays.junctions(["a", "b", "c"])
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 6 * 6
    assert len(set(pairs)) == len(pairs)


def test_rows_meet_about_vpwr_and_about_vgnd():
    flips = [flip for flip, _ in ROWS]
    assert len(ROWS) == arrays.ABUTMENT_ROWS >= 3
    assert flips == [index % 2 == 1 for index in range(len(ROWS))]


def test_rows_are_closed_by_taps_and_equally_wide():
    widths = set()
    for _, cells in ROWS:
        assert entry(cells[0]) == entry(cells[-1]) == (arrays.TAP, False)
        widths.add(sum(arrays.sites(entry(cell)[0], SIZES) for cell in cells))
    assert len(widths) == 1


@pytest.fixture(scope="module")
def placed(built):
    layout, top, _ = arrays.arrange(arrays.ABUTMENT, ROWS, built / "build" / "gds")
    return layout, top


def test_cells_abut_without_gap_or_overlap_in_their_orientation(placed):
    layout, top = placed
    outline = layout.layer(*LAYERS["prboundary"])
    found = {}
    for instance in top.each_inst():
        box = instance.cell.bbox_per_layer(outline).transformed(instance.trans)
        found.setdefault(round(box.bottom * DBU / template.ROW), []).append((box, instance.cell.name, instance.trans))
    assert sorted(found) == list(range(len(ROWS)))
    # as drawn, mirrored left to right, flipped upside down, or both (rotated by 180 degrees)
    codes = {(False, False): db.Trans.R0, (False, True): db.Trans.M90, (True, False): db.Trans.M0, (True, True): db.Trans.R180}
    codes = {key: trans.rot for key, trans in codes.items()}
    for row, (flip, cells) in enumerate(ROWS):
        placed_row = sorted(found[row], key=lambda item: item[0].left)
        assert [name for _, name, _ in placed_row] == [entry(cell)[0] for cell in cells]
        assert [trans.rot for _, _, trans in placed_row] == [codes[(flip, entry(cell)[1])] for cell in cells]
        assert placed_row[0][0].left == 0
        for (left, _, _), (right, _, _) in zip(placed_row, placed_row[1:]):
            assert left.right == right.left
        assert {(box.bottom, box.top) for box, _, _ in placed_row} == {(round(row * template.ROW / DBU), round((row + 1) * template.ROW / DBU))}
