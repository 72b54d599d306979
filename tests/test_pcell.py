import functools
import math

import klayout.db as db
import pytest

from etchloop import pcell, rules, template
from etchloop.layers import DBU, LAYERS

ORIGIN = (template.SITE, template.N_BAND[0])

DEVICES = [
    ("n", 0.42, 0.5, 1),
    ("n", 0.435, 0.5, 1),
    ("n", 0.645, 0.5, 2),
    ("n", 0.65, 0.5, 1),
    ("n", 0.655, 0.8, 3),
    ("p", 0.65, 0.6, 2),
    ("p", 0.885, 0.5, 4),
    ("p", 1.2, 1.0, 3),
]


def cases():
    found = []
    for device in DEVICES:
        kind, w, l, fingers = device
        found.append(pytest.param(*device, id=f"{kind}-w{w}-l{l}-nf{fingers}"))
    return found


def units(value):
    return round(value / DBU)


def rule(name):
    return units(rules.drawn(name))


@functools.lru_cache(maxsize=None)
def draw_device(kind, w, l, fingers):
    """Place one device through the PCell library and read its shapes back, flattened."""
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "device", 8)
    placed = pcell.place(canvas, kind, w, l, fingers, *ORIGIN)
    shapes = {}
    for name in ("diff", "poly", "licon1", "li1"):
        found = []
        iterator = canvas.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
        while not iterator.at_end():
            found.append(iterator.shape().box.transformed(iterator.trans()))
            iterator.next()
        shapes[name] = sorted(found, key=lambda box: (box.left, box.bottom))
    return placed, shapes


def diffusion(shapes):
    assert len(shapes["diff"]) == 1, f"one diffusion box expected, found {len(shapes['diff'])}"
    return shapes["diff"][0]


def columns(shapes):
    """Licons grouped by their x position, left to right."""
    grouped = {}
    for box in shapes["licon1"]:
        grouped.setdefault(box.center().x, []).append(box)
    return [sorted(grouped[x], key=lambda box: box.bottom) for x in sorted(grouped)]


def gap(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    overlap = a.left < b.right and b.left < a.right and a.bottom < b.top and b.bottom < a.top
    return -1.0 if overlap else math.hypot(dx, dy)


def fitting(w):
    """How many licons fit across a node of width w at the drawn rules."""
    size, space, enclosure = rule("licon.1"), rule("licon.2"), rule("licon.5a")
    return max(1, (units(w) - 2 * enclosure + space) // (size + space))


@pytest.mark.parametrize("w, count", [(0.65, 2), (0.645, 1)])
def test_two_licons_from_065(w, count):
    device = pcell.plan("n", w, 0.5, 2)
    assert [len(node) for node in device.contacts] == [count] * 3
    _, shapes = draw_device("n", w, 0.5, 2)
    assert [len(column) for column in columns(shapes)] == [count] * 3


def test_threshold_follows_rules():
    least = rules.drawn("licon.1") * 2 + rules.drawn("licon.2") + rules.drawn("licon.5a") * 2
    assert round(least, 3) == 0.65, "two licons need 0.65 um at the drawn rules, as published"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_every_node_holds_what_fits(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    counts = [len(column) for column in columns(shapes)]
    assert counts == [fitting(w)] * (fingers + 1), f"licons per node {counts}, {fitting(w)} fit in W {w}"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_licon_square(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    size = rule("licon.1")
    odd = [str(box) for box in shapes["licon1"] if (box.width(), box.height()) != (size, size)]
    assert shapes["licon1"] and not odd, f"licon.1: licons not {size} nm square: {odd}"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_licon_spacing(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    licons = shapes["licon1"]
    least = min(gap(a, b) for k, a in enumerate(licons) for b in licons[k + 1:])
    assert least >= rule("licon.2"), f"licon.2: licons {least:g} nm apart, drawn rule {rule('licon.2')} nm"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_diffusion_encloses_licons(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    diff = diffusion(shapes)
    every, one = rule("licon.5a"), rule("licon.5c")
    for licon in shapes["licon1"]:
        sides = (licon.left - diff.left, licon.bottom - diff.bottom, diff.right - licon.right, diff.top - licon.top)
        assert min(sides) >= every, f"licon.5a: diffusion encloses licon {licon} by {sides} nm, drawn rule {every} nm"
        # each pair of adjacent sides needs one side at licon.5c
        pairs = list(zip(sides, sides[1:] + sides[:1]))
        assert all(max(pair) >= one for pair in pairs), f"licon.5c: diffusion encloses licon {licon} by {sides} nm, drawn rule {one} nm"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_licon_to_gate(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    diff = diffusion(shapes)
    gates = [poly & diff for poly in shapes["poly"]]
    least = min(gap(licon, gate) for licon in shapes["licon1"] for gate in gates)
    assert least >= rule("licon.11"), f"licon.11: licon {least:g} nm from a gate, drawn rule {rule('licon.11')} nm"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_poly_end_cap(kind, w, l, fingers):
    _, shapes = draw_device(kind, w, l, fingers)
    diff = diffusion(shapes)
    cap = rule("poly.8")
    for poly in shapes["poly"]:
        below, above = diff.bottom - poly.bottom, poly.top - diff.top
        assert min(below, above) >= cap, f"poly.8: gate {poly} passes the diffusion by {below} and {above} nm, drawn rule {cap} nm"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_drawn_w_and_l_are_asked(kind, w, l, fingers):
    # compared with the sizes asked for, never with the plan, so a W drawn one
    # grid step off fails here even when the plan carries the same error
    _, shapes = draw_device(kind, w, l, fingers)
    diff = diffusion(shapes)
    assert abs(diff.height() * DBU - w) < 0.001, f"diffusion drawn {diff.height() * DBU:.3f} um wide, W asked {w} um"
    assert (diff.left, diff.bottom) == (units(ORIGIN[0]), units(ORIGIN[1])), "diffusion corner off the placed origin"
    lengths = [(poly & diff).width() * DBU for poly in shapes["poly"]]
    assert len(lengths) == fingers and all(abs(length - l) < 0.001 for length in lengths), f"gates drawn {lengths} um long, L asked {l} um"


@pytest.mark.parametrize("kind, w, l, fingers", cases())
def test_fingers_alternate_with_nodes(kind, w, l, fingers):
    placed, shapes = draw_device(kind, w, l, fingers)
    gates = sorted(shapes["poly"], key=lambda box: box.left)
    nodes = columns(shapes)
    assert (len(gates), len(nodes)) == (fingers, fingers + 1), f"{len(gates)} gates and {len(nodes)} nodes for {fingers} fingers"
    for k, gate in enumerate(gates):
        assert nodes[k][0].right < gate.left and gate.right < nodes[k + 1][0].left, f"gate {k} not between nodes {k} and {k + 1}"
    for k, node in enumerate(nodes[1:-1], start=1):
        assert len(node) == fitting(w), f"inner node {k} holds {len(node)} licons, {fitting(w)} fit"
        straps = [box for box in shapes["li1"] if all(box.contains(licon.p1) and box.contains(licon.p2) for licon in node)]
        assert straps, f"inner node {k} has no li1 over its licons"
    # the manifest pairs extracted fingers by these gate positions
    for k, gate in enumerate(gates):
        left, right = placed.gate(k)
        assert (units(left), units(right)) == (gate.left, gate.right), f"plan puts gate {k} at {left}..{right} um, drawn at {gate}"


def test_plan_length_matches_drawing():
    placed, shapes = draw_device("n", 0.65, 0.5, 3)
    assert units(placed.device.length) == diffusion(shapes).width()


def test_pcell_refuses_short_gate():
    declaration = pcell.library().layout().pcell_declaration("fet")
    with pytest.raises(ValueError, match="0.5 um"):
        declaration.coerce_parameters(db.Layout(), ["n", 0.65, 0.495, 1])
    assert declaration.coerce_parameters(db.Layout(), ["n", 0.65, 0.5, 1])[2] == 0.5


def test_place_refuses_short_gate():
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "short", 4)
    with pytest.raises(ValueError):
        pcell.place(canvas, "n", 0.65, 0.45, 1, *ORIGIN)


@pytest.mark.parametrize("kind", ["nmos", "N", ""])
def test_unknown_kind_refused(kind):
    with pytest.raises(ValueError, match="kind"):
        pcell.plan(kind, 0.65, 0.5, 1)
    layout = db.Layout()
    layout.dbu = DBU
    with pytest.raises(ValueError, match="kind"):
        pcell.place(template.Canvas(layout, "unknown", 4), kind, 0.65, 0.5, 1, *ORIGIN)


def test_no_fingers_refused():
    with pytest.raises(ValueError, match="finger"):
        pcell.plan("n", 0.65, 0.5, 0)


@pytest.mark.parametrize("bare", [(0,), (1,), (0, 2)])
def test_bare_regions_have_no_contacts_and_the_others_keep_theirs(bare):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "device", 8)
    placed = pcell.place(canvas, "p", 0.65, 0.5, 2, *ORIGIN, bare=bare)
    licons = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["licon1"])))
    straps = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["li1"])))
    for region in range(3):
        x1, x2, _ = placed.region(region)
        span = db.Region(db.Box(units(x1), units(ORIGIN[1] - 1), units(x2), units(ORIGIN[1] + 2)))
        expected = 0 if region in bare else fitting(0.65)
        assert (licons & span).count() == expected, f"region {region}"
        assert (straps & span).is_empty() == (region in bare), f"region {region}"


def test_bare_parameter_reads_region_indices():
    assert pcell.regions("") == ()
    assert pcell.regions("0, 2") == (0, 2)
    with pytest.raises(ValueError):
        pcell.regions("left")


# strips whose fingers differ in W, with the narrower finger on either side of a step
STRIPS = [
    ("n", (0.6, 0.85)),
    ("n", (0.85, 0.6)),
    ("n", (0.72, 0.85)),
    ("n", (0.85, 0.72)),
    ("n", (0.85, 0.6, 0.85, 0.6)),
    ("p", (0.42, 1.05, 0.7)),
]


def strip_cases():
    return [pytest.param(kind, widths, id=f"{kind}-" + "-".join(str(w) for w in widths)) for kind, widths in STRIPS]


@functools.lru_cache(maxsize=None)
def draw_strip(kind, widths):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "strip", 12)
    placed = pcell.place(canvas, kind, widths, 0.5, len(widths), *ORIGIN)
    # regions of a layout's shapes read from it lazily, so the layout goes along with them
    found = {name: db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in ("diff", "poly", "licon1", "li1")}
    return placed, found, layout


def gate_boxes(placed):
    """Each finger's channel as drawn, in database units."""
    boxes = []
    for finger in range(placed.device.fingers):
        left, right = placed.gate(finger)
        boxes.append(db.Box(units(left), units(placed.y), units(right), units(placed.finger_top(finger))))
    return boxes


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_each_channel_is_its_own_w(kind, widths):
    placed, found, _ = draw_strip(kind, widths)
    channels = (found["diff"] & found["poly"]).merged()
    drawn = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in channels.each()))
    asked = sorted((box.left, box.bottom, box.right, box.top) for box in gate_boxes(placed))
    assert drawn == asked, f"channels drawn {drawn}, fingers of W {widths} ask {asked}"
    assert all(polygon.is_box() for polygon in channels.each())
    assert found["diff"].merged().count() == 1, "a strip is one diffusion"


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_no_diffusion_corner_under_poly(kind, widths):
    _, found, _ = draw_strip(kind, widths)
    corners = [point for polygon in found["diff"].merged().each() for point in polygon.each_point_hull()]
    touched = [str(point) for point in corners for poly in found["poly"].each() if poly.bbox().contains(point)]
    assert not touched, f"poly.10: diffusion corners on or under poly at {touched}"


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_end_caps_keep_poly_4_from_the_wider_diffusion(kind, widths):
    placed, found, _ = draw_strip(kind, widths)
    space, cap = rule("poly.4"), rule("poly.8")
    for box in gate_boxes(placed):
        near = db.Region(db.Box(box.left - space + 1, box.top + 1, box.right + space - 1, box.top + cap + space - 1))
        assert (near & found["diff"]).is_empty(), f"poly.4: diffusion within {space} nm of the end cap of the gate at {box}"


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_every_gate_has_poly_7_of_its_own_width_on_both_sides(kind, widths):
    placed, found, _ = draw_strip(kind, widths)
    length = rule("poly.7")
    for box in gate_boxes(placed):
        for side in (db.Box(box.left - length, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, box.right + length, box.top)):
            assert (db.Region(side) - found["diff"]).is_empty(), f"poly.7: diffusion short of {length} nm beside the gate at {box}"


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_licons_are_enclosed_and_clear_of_gates(kind, widths):
    placed, found, _ = draw_strip(kind, widths)
    every, one, to_gate = rule("licon.5a"), rule("licon.5c"), rule("licon.11")
    channels = db.Region()
    for box in gate_boxes(placed):
        channels.insert(box)
    for licon in found["licon1"].each():
        box = db.Region(licon.bbox())
        assert (box.sized(every) - found["diff"]).is_empty(), f"licon.5a: licon {licon} enclosed by less than {every} nm"
        across, along = box.sized(0, one) - found["diff"], box.sized(one, 0) - found["diff"]
        assert across.is_empty() or along.is_empty(), f"licon.5c: licon {licon} has less than {one} nm on a side of each pair"
        assert (box.sized(to_gate - 1) & channels).is_empty(), f"licon.11: licon {licon} within {to_gate} nm of a gate"


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_each_node_holds_what_its_wider_side_fits(kind, widths):
    placed, found, _ = draw_strip(kind, widths)
    counts = [len(placed.contacts(region)) for region in range(len(widths) + 1)]
    sides = [widths[:1]] + [widths[k:k + 2] for k in range(len(widths) - 1)] + [widths[-1:]]
    assert counts == [fitting(max(side)) for side in sides], f"licons per node {counts} for fingers of W {widths}"
    assert found["licon1"].count() == sum(counts)


@pytest.mark.parametrize("kind, widths", strip_cases())
def test_manifest_gives_each_finger_its_w(kind, widths):
    placed, _, _ = draw_strip(kind, widths)
    manifest = placed.manifest("tree")
    assert [entry["w"] for entry in manifest] == list(widths)
    assert [entry["gate_y"] for entry in manifest] == [round(ORIGIN[1] + w / 2, 4) for w in widths]


def test_equal_widths_draw_what_one_w_draws():
    _, shapes = draw_device("n", 0.85, 0.5, 4)
    placed, found, _ = draw_strip("n", (0.85,) * 4)
    for name in ("diff", "poly", "licon1", "li1"):
        assert sorted(str(box) for box in shapes[name]) == sorted(str(polygon.bbox()) for polygon in found[name].each()), name
    assert placed.device.outline == [(0.0, placed.device.length, 0.85)]


@pytest.mark.parametrize("widths", [(0.6, 0.85), (0.6, 0.85, 0.6, 0.85)])
def test_a_width_for_each_finger_or_none(widths):
    with pytest.raises(ValueError, match="widths"):
        pcell.plan("n", widths, 0.5, 3)
