import copy
import itertools
from pathlib import Path

import klayout.db as db
import pytest

from etchloop import build, margins, pcell, rules, template
from etchloop.cells import cell_modules, dcvsl
from etchloop.checks.drc import run
from etchloop.layers import DBU, LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["etchloop_hv__dand2_1", "etchloop_hv__dxor2_1"]
SIZES = build.load_sizes(ROOT / "cells" / "sizes.toml")

# the sizing loop's grid, every length 0.5 um: each level of the tree on its
# own, and the output stage at its least and at its greatest widths
LEVELS = [0.6, 0.72, 0.85]
STAGE = {"load": [0.42, 0.5, 0.6], "inverter_n": [0.55, 0.75, 0.85], "inverter_p": [0.7, 0.88, 1.05]}
PITCH = 16.0


def sizes_of(name, tree_a, tree_b, end):
    sizes = copy.deepcopy(SIZES)
    asked = {"tree_a": tree_a, "tree_b": tree_b, **{key: values[end] for key, values in STAGE.items()}}
    for key, w in asked.items():
        sizes[name][key] = {"w": w, "l": 0.5}
    return sizes


VARIANTS = [(name, a, b, end) for name in CELLS for a, b in itertools.product(LEVELS, LEVELS) for end in (0, -1)]


def variant_id(variant):
    name, a, b, end = variant
    return f"{name.split('__')[1]}-a{a}-b{b}-stage{'least' if end == 0 else 'greatest'}"


@pytest.fixture(scope="module")
def drawn():
    found = {}
    for variant in VARIANTS:
        name = variant[0]
        found[variant] = build.draw(name, cell_modules()[name], sizes_of(*variant))
    return found


def region(canvas, layer):
    index = canvas.layout.find_layer(*LAYERS[layer])
    return db.Region() if index is None else db.Region(canvas.cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("variant", VARIANTS, ids=variant_id)
def test_tree_fingers_take_the_w_of_their_level(drawn, variant):
    name = variant[0]
    sizes = sizes_of(*variant)[name]
    asked = {device.name: sizes[device.size]["w"] for device in cell_modules()[name].topology(name)}
    _, manifest = drawn[variant]
    assert {entry["device"]: entry["w"] for entry in manifest} == asked


@pytest.mark.parametrize("variant", VARIANTS, ids=variant_id)
def test_cell_is_as_narrow_as_its_diffusion_allows(drawn, variant):
    canvas, _ = drawn[variant]
    box = region(canvas, "diff").bbox()
    left, right = box.left * DBU, canvas.width - box.right * DBU
    assert left == pytest.approx(dcvsl.EDGE)
    assert dcvsl.EDGE - 1e-9 <= right < dcvsl.EDGE + template.SITE, f"diffusion ends {right:.3f} um from the right side"


@pytest.mark.parametrize("name", CELLS)
def test_levels_of_unequal_width_cost_one_site(name):
    module = cell_modules()[name]
    for end in (0, -1):
        for a, b in itertools.product(LEVELS, LEVELS):
            equal = module.sites(name, sizes_of(name, a, a, end))
            assert module.sites(name, sizes_of(name, a, b, end)) == equal + (a != b), (a, b, end)
    committed = SIZES[name]
    level = copy.deepcopy(SIZES)
    level[name]["tree_b"] = dict(committed["tree_a"])
    unequal = committed["tree_a"]["w"] != committed["tree_b"]["w"]
    assert module.sites(name, SIZES) == module.sites(name, level) + unequal


@pytest.mark.parametrize("variant", VARIANTS, ids=variant_id)
def test_each_pin_lands_on_a_track_on_its_own_li1(drawn, variant):
    canvas, _ = drawn[variant]
    module = cell_modules()[variant[0]]
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    li1 = region(canvas, "li1")
    labels = {}
    for shape in canvas.cell.shapes(canvas.layout.find_layer(*LAYERS["li1.label"])).each():
        labels[shape.text_string] = db.Point(shape.text_pos.x, shape.text_pos.y)
    assert sorted(labels) == sorted(module.INPUTS + module.OUTPUTS)
    for name, point in labels.items():
        pins = [polygon.bbox() for polygon in region(canvas, "li1.pin").each() if polygon.inside(point)]
        assert len(pins) == 1, f"pin {name} has {len(pins)} pin shapes under its label"
        x1, y1, x2, y2 = (value * DBU for value in (pins[0].left, pins[0].bottom, pins[0].right, pins[0].top))
        assert [x for x in template.li1_tracks(canvas.width) if x1 <= x - half + 1e-9 and x + half <= x2 + 1e-9], f"pin {name} holds no mcon on an li1 track"
        reached = [y for y in template.free_met1_tracks() if y1 <= y - half + 1e-9 and y + half <= y2 + 1e-9]
        assert len(reached) >= 2, f"pin {name} reaches met1 tracks {reached}"
        wire = [polygon for polygon in li1.each() if polygon.inside(point)]
        others = [other for other, place in labels.items() if other != name and wire[0].inside(place)]
        assert not others, f"pin {name} shares its li1 with {others}"


@pytest.fixture(scope="module")
def grid(drawn, tmp_path_factory):
    """Every variant placed apart in one layout, and the margin deck's markers on it."""
    folder = tmp_path_factory.mktemp("levels")
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("levels_grid")
    for index, variant in enumerate(VARIANTS):
        canvas, _ = drawn[variant]
        cell = layout.create_cell(f"variant_{index}")
        cell.copy_tree(canvas.cell)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(index * PITCH / DBU), 0)))
    top.flatten(-1, True)
    layout.write(str(folder / "levels.gds"))
    deck = folder / "margins.drc"
    deck.write_text(margins.deck(rules.load()))
    return run(deck, folder / "levels.gds", folder / "levels.lyrdb")


def test_grid_draws_clean_in_the_margin_deck(grid):
    found = [f"{variant_id(VARIANTS[int(v.x // PITCH)])}: {v.rule} at {v.x % PITCH:.3f}, {v.y:.3f}" for v in grid]
    assert not found, "\n".join(found[:20])


def pin_canvas():
    """Two fingers whose gates, at x 2.2 and 3.02 um, hold one li1 track (2.64 um) between them."""
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "pins", 12)
    strip = pcell.place(canvas, "n", 0.85, 0.5, 2, 1.645, template.N_BAND[0])
    assert [round((x1 + x2) / 2, 3) for x1, x2 in (strip.gate(0), strip.gate(1))] == [2.2, 3.02]
    return canvas, strip


def tracks_under(canvas, box):
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    return [x for x in template.li1_tracks(canvas.width) if box[0] <= x - half + 1e-9 and x + half <= box[2] + 1e-9]


def test_pins_keep_their_sides_where_the_tracks_allow():
    canvas, strip = pin_canvas()
    pins = dcvsl.input_pins(canvas, [(strip, 0, "A", -1), (strip, 1, "B", +1)])
    assert (tracks_under(canvas, pins["A"]), tracks_under(canvas, pins["B"])) == ([2.16], [3.12])


@pytest.mark.parametrize("order", [1, -1])
def test_pins_reaching_for_one_track_turn_the_fewest(order):
    canvas, strip = pin_canvas()
    entries = [(strip, 0, "A", +1), (strip, 1, "B", -1)][::order]
    pins = dcvsl.input_pins(canvas, entries)
    # B turned right would stand 0.17 um from A, so A turns left
    assert (tracks_under(canvas, pins["A"]), tracks_under(canvas, pins["B"])) == ([2.16], [2.64])


def test_pins_fail_where_no_track_keeps_clear_of_the_wiring():
    canvas, strip = pin_canvas()
    with pytest.raises(ValueError, match="no choice of li1 tracks"):
        dcvsl.input_pins(canvas, [(strip, 0, "A", +1)], keep_clear=[(2.5, 2.6), (1.9, 2.0)])
