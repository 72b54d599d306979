import shutil

import klayout.db as db
import pytest

from etchloop.checks import contacts
from etchloop.layers import DBU, LAYERS, nm

CASE = "node_case"
INV = "etchloop_hv__inv_1"
DAND2 = "etchloop_hv__dand2_1"
TAP = "etchloop_hv__tap_1"
GATE = 0.5
CAP = 0.15
LICON = 0.17

TURNS = {"as drawn": db.Trans(), "turned": db.Trans(db.Trans.R90), "mirrored": db.Trans(db.Trans.M90)}


def write(path, boxes, name=CASE, turn="as drawn", dbu=DBU):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in boxes:
        box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box.transformed(TURNS[turn]))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def strip(w, lengths):
    """Diffusion w wide whose nodes have the given lengths, left to right, with 0.5 um gates between them."""
    end = sum(lengths) + GATE * (len(lengths) - 1)
    boxes = [("diff", (0, 0, end, w))]
    x = 0.0
    for length in lengths[:-1]:
        x += length
        boxes.append(("poly", (x, -CAP, x + GATE, w + CAP)))
        x += GATE
    return boxes


def licons(x, *ys):
    return [("licon1", (x, y, x + LICON, y + LICON)) for y in ys]


def counted(tmp_path, boxes, turn="as drawn"):
    return contacts.count(write(tmp_path / "case.gds", boxes, turn=turn), CASE, devices=1)


def tally(result):
    return len(result.nodes), len(result.two), len(result.narrow), len(result.series), len(result.failing)


def box_um(node):
    return tuple(round(value * DBU, 3) for value in (node.box.left, node.box.bottom, node.box.right, node.box.top))


# width of a node, on both sides of 2 x licon.1 + licon.2 + 2 x licon.5a = 0.65 um,
# with gate edges upright and, turned by 90 degrees, lying

ONE_FINGER = [0.305, 0.305]
RIGHT_NODE = 0.305 + GATE + 0.075


@pytest.mark.parametrize("turn", ["as drawn", "turned"])
@pytest.mark.parametrize(
    "w, ys, expected",
    [
        (0.645, [0.235], (2, 0, 2, 0, 0)),
        (0.65, [0.24], (2, 0, 0, 0, 2)),
        (0.65, [0.06, 0.42], (2, 2, 0, 0, 0)),
    ],
    ids=["0.645 one licon", "0.65 one licon", "0.65 two licons"],
)
def test_node_width_limit(tmp_path, turn, w, ys, expected):
    boxes = strip(w, ONE_FINGER) + licons(0.06, *ys) + licons(RIGHT_NODE, *ys)
    result = counted(tmp_path, boxes, turn)
    assert tally(result) == expected
    for node in result.nodes:
        assert node.width == nm(w)
        assert node.room == (2 if w >= 0.65 else 1)
    if expected[4]:
        assert result.failing[0].problem == "1 licon, room for 2"


# length of a node: 2 x licon.11 + licon.1 = 0.32 um between two gates,
# licon.11 + licon.1 + licon.5a = 0.305 um at the end of a device

@pytest.mark.parametrize("length, room", [(0.315, 0), (0.32, 2)])
def test_node_between_gates_too_short_for_a_licon_is_not_asked_for_one(tmp_path, length, room):
    middle = 0.305 + GATE + length - 0.075 - LICON
    right = 0.305 + GATE + length + GATE + 0.075
    boxes = strip(0.85, [0.305, length, 0.305]) + licons(0.06, 0.06, 0.42) + licons(middle, 0.34) + licons(right, 0.06, 0.42)
    result = counted(tmp_path, boxes)
    middle_node = result.nodes[1]
    assert middle_node.room == room
    assert middle_node.licons == 1
    if room:
        assert tally(result) == (3, 2, 0, 0, 1)
        assert middle_node.problem == "1 licon, room for 2"
    else:
        assert tally(result) == (3, 2, 1, 0, 0)


@pytest.mark.parametrize("length, room", [(0.3, 0), (0.305, 2)])
def test_node_at_the_end_too_short_for_a_licon_is_not_asked_for_one(tmp_path, length, room):
    right = length + GATE + 0.075
    boxes = strip(0.85, [length, 0.305]) + licons(length - 0.075 - LICON, 0.34) + licons(right, 0.06, 0.42)
    result = counted(tmp_path, boxes)
    assert result.nodes[0].room == room
    assert tally(result) == ((2, 1, 0, 0, 1) if room else (2, 1, 1, 0, 0))


# series nodes: a node between two gates with no licon passes, a contacted one
# is held to the count, and an end node needs its licons

SERIES = [0.305, 0.32, 0.305]
SERIES_RIGHT = 0.305 + GATE + 0.32 + GATE + 0.075


@pytest.mark.parametrize("w, ys", [(0.85, [0.06, 0.42]), (0.42, [0.125])], ids=["wide", "narrow"])
def test_uncontacted_series_node_passes(tmp_path, w, ys):
    boxes = strip(w, SERIES) + licons(0.06, *ys) + licons(SERIES_RIGHT, *ys)
    result = counted(tmp_path, boxes)
    assert [node.series for node in result.nodes] == [False, True, False]
    assert len(result.series) == 1
    assert not result.failing


def test_contacted_series_node_with_one_licon_where_two_fit_fails(tmp_path):
    boxes = strip(0.85, SERIES) + licons(0.06, 0.06, 0.42) + licons(0.305 + GATE + 0.075, 0.34) + licons(SERIES_RIGHT, 0.06, 0.42)
    result = counted(tmp_path, boxes)
    assert tally(result) == (3, 2, 0, 0, 1)
    assert result.failing[0].gates == 2


@pytest.mark.parametrize("w, ys, problem", [(0.85, [0.06, 0.42], "0 licons, room for 2"), (0.42, [0.125], "0 licons, room for 1")], ids=["wide", "narrow"])
def test_end_node_without_licon_fails(tmp_path, w, ys, problem):
    boxes = strip(w, ONE_FINGER) + licons(RIGHT_NODE, *ys)
    result = counted(tmp_path, boxes)
    assert [node.problem for node in result.nodes] == [problem, None]


# a node whose two gates differ in width, the wide one on either side

def stepped(step):
    """A node from a gate 0.85 um wide to one 0.42 um wide, the diffusion stepping down `step` past the first."""
    wide_end = 0.305 + GATE + step
    return [
        ("diff", (0, 0, wide_end, 0.85)),
        ("diff", (0.9, 0, 2.215, 0.42)),
        ("poly", (0.305, -CAP, 0.805, 0.85 + CAP)),
        ("poly", (1.41, -CAP, 1.91, 0.42 + CAP)),
    ] + licons(0.06, 0.06, 0.42) + licons(1.985, 0.125)


@pytest.mark.parametrize("turn", ["as drawn", "mirrored"])
def test_stepped_node_takes_its_wider_gate(tmp_path, turn):
    result = counted(tmp_path, stepped(0.305) + licons(0.88, 0.06), turn)
    node = next(node for node in result.nodes if node.gates == 2)
    assert node.width == nm(0.85)
    assert node.room == 2
    assert node.problem == "1 licon, room for 2"


@pytest.mark.parametrize("turn", ["as drawn", "mirrored"])
def test_stepped_node_with_its_wide_part_too_short_for_a_licon_is_narrow(tmp_path, turn):
    result = counted(tmp_path, stepped(0.2) + licons(0.88, 0.125), turn)
    node = next(node for node in result.nodes if node.gates == 2)
    assert node.width == nm(0.85)
    assert node.room == 1
    assert tally(result) == (3, 1, 2, 0, 0)


def test_two_gates_beside_one_node_of_different_widths_give_the_greater(tmp_path):
    boxes = stepped(0.305) + licons(0.88, 0.06, 0.42)
    result = counted(tmp_path, boxes)
    assert [node.width for node in result.nodes] == [nm(0.85), nm(0.85), nm(0.42)]
    assert tally(result) == (3, 2, 1, 0, 0)


def test_diffusion_without_gate_fails(tmp_path):
    result = counted(tmp_path, [("diff", (0, 0, 0.85, 0.85))] + licons(0.06, 0.06, 0.42))
    assert [node.problem for node in result.nodes] == ["touches no gate"]
    assert tally(result) == (1, 0, 0, 0, 1)


def test_taps_are_not_nodes(tmp_path):
    device = strip(0.75, ONE_FINGER) + licons(0.06, 0.06, 0.42) + licons(RIGHT_NODE, 0.06, 0.42)
    result = counted(tmp_path, device + [("tap", (2.0, 0, 2.46, 0.29))] + licons(2.145, 0.06))
    assert tally(result) == (2, 2, 0, 0, 0)
    assert result.licons == 4


# a real cell against its drawing

# The nodes below are not this check's output. They were counted from a
# listing of the diff (65/20), poly (66/20) and licon (66/44) shapes of the
# built etchloop_hv__dand2_1 at commit a75967c, printed with klayout.db: its
# seven diffusion boxes merge into five pieces, the ten gates of poly over
# diffusion cut them into 15 nodes, and 32 of its 38 licons lie on them (the
# other six are the gate contacts at y 2.145 to 2.315 um). Each entry is the
# node's box in um and its licons.
DAND2_NODES = [
    ((0.185, 0.935, 0.49, 1.685), 2),
    ((0.185, 2.67, 0.49, 3.72), 3),
    ((0.99, 0.935, 1.295, 1.685), 2),
    ((0.99, 2.67, 1.39, 3.72), 3),
    ((1.815, 0.935, 2.12, 1.785), 2),
    ((1.89, 3.3, 2.195, 3.72), 1),
    ((2.62, 0.935, 2.94, 1.785), 2),
    ((3.44, 0.935, 3.76, 1.785), 2),
    ((4.26, 0.935, 4.58, 1.785), 2),
    ((5.005, 3.3, 5.31, 3.72), 1),
    ((5.08, 0.935, 5.385, 1.785), 2),
    ((5.81, 2.67, 6.21, 3.72), 3),
    ((5.905, 0.935, 6.21, 1.685), 2),
    ((6.71, 0.935, 7.015, 1.685), 2),
    ((6.71, 2.67, 7.015, 3.72), 3),
]
# the tree's stack node, between the gates B and A, carries two licons under
# an li1 strap that joins nothing else; it is counted like any other node
STACK = (4.26, 0.935, 4.58, 1.785)


def test_dand2_count_matches_its_drawing(listed):
    result = contacts.count(listed / "build" / "gds" / f"{DAND2}.gds", DAND2, devices=10)
    assert sorted((box_um(node), node.licons) for node in result.nodes) == sorted(DAND2_NODES)
    assert result.licons == 32
    assert tally(result) == (15, 13, 2, 0, 0)
    assert {box_um(node) for node in result.narrow} == {(1.89, 3.3, 2.195, 3.72), (5.005, 3.3, 5.31, 3.72)}
    stack = next(node for node in result.nodes if box_um(node) == STACK)
    assert (stack.gates, stack.series, stack.room) == (2, False, 2)


# the command

def run(capsys, root, *arguments):
    code = contacts.main([*arguments, "--root", str(root)])
    return code, capsys.readouterr().out


def layout_of(root, name):
    return root / "build" / "gds" / f"{name}.gds"


def copied(listed, tmp_path):
    shutil.copytree(listed / "build" / "gds", tmp_path / "build" / "gds")
    return tmp_path


# the inverter's numbers come from the same kind of listing: two diffusion
# boxes cut by one gate column into four nodes, and 10 of its 11 licons on them
def test_built_cells_pass(listed, capsys):
    code, out = run(capsys, listed, INV, DAND2, TAP)
    assert code == 0, out
    assert out.splitlines() == [
        f"{INV}: ok, 4 nodes with 10 licons, 4 with two or more, 0 too narrow or short for two, 0 uncontacted series, 0 failing",
        f"{DAND2}: ok, 15 nodes with 32 licons, 13 with two or more, 2 too narrow or short for two, 0 uncontacted series, 0 failing",
        f"{TAP}: ok, 0 nodes with 0 licons, 0 with two or more, 0 too narrow or short for two, 0 uncontacted series, 0 failing",
    ]


def test_failing_node_fails_the_run_with_its_place(tmp_path, capsys):
    write(layout_of(tmp_path, INV), strip(0.65, ONE_FINGER) + licons(0.06, 0.24) + licons(RIGHT_NODE, 0.06, 0.42), name=INV)
    code, out = run(capsys, tmp_path, INV)
    assert code == 1
    assert out == (f"{INV}: FAIL, 2 nodes with 3 licons, 1 with two or more, 0 too narrow or short for two, "
                   "0 uncontacted series, 1 failing; node at x 0 to 0.305, y 0 to 0.65 um, W 0.65 um: 1 licon, room for 2\n")


def test_one_failing_cell_fails_the_run_and_the_other_still_reports(listed, tmp_path, capsys):
    root = copied(listed, tmp_path)
    layout_of(root, DAND2).unlink()
    code, out = run(capsys, root, DAND2, INV)
    assert code == 1
    lines = out.splitlines()
    assert lines[0] == f"{DAND2}: FAIL, layout build/gds/{DAND2}.gds is missing"
    assert lines[1].startswith(f"{INV}: ok, 4 nodes")


def truncated(path):
    write(path, strip(0.75, ONE_FINGER), name=INV)
    path.write_bytes(path.read_bytes()[:60])


def slanted(path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(INV)
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(0, 0, 1110, 750))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.Polygon([db.Point(300, -150), db.Point(800, -150), db.Point(900, 900), db.Point(400, 900)]))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.mark.parametrize(
    "make, expected",
    [
        (lambda path: None, "is missing"),
        (lambda path: path.write_text("a text file, not a layout\n"), "is not a GDS file"),
        (lambda path: path.write_bytes(b""), "is not a GDS file"),
        (truncated, "cannot be read"),
        (lambda path: write(path, strip(0.75, ONE_FINGER), name="nokit_inverter"), f"has no cell {INV}"),
        (lambda path: write(path, [("poly", (0, 0, 0.5, 1.0))], name=INV), f"has no diffusion, yet the topology of {INV} has 2 devices"),
        (lambda path: write(path, strip(0.75, ONE_FINGER), name=INV, dbu=0.0005), "has a database unit of 0.0005 um"),
        (lambda path: write(path, strip(0.7525, ONE_FINGER), name=INV), "has diff off the 5 nm grid"),
        (slanted, "has a slanted gate edge"),
    ],
    ids=["missing", "text", "empty", "truncated", "other cell", "no diffusion", "database unit", "off grid", "slanted gate"],
)
def test_unreadable_input_fails(tmp_path, capsys, make, expected):
    path = layout_of(tmp_path, INV)
    path.parent.mkdir(parents=True, exist_ok=True)
    make(path)
    code, out = run(capsys, tmp_path, INV)
    assert code == 1
    assert out.startswith(f"{INV}: FAIL, layout build/gds/{INV}.gds ")
    assert expected in out


def test_cell_without_devices_and_without_diffusion_passes(tmp_path, capsys):
    write(layout_of(tmp_path, TAP), [("tap", (0.25, 0.175, 0.71, 0.465))] + licons(0.395, 0.235), name=TAP)
    code, out = run(capsys, tmp_path, TAP)
    assert code == 0, out
    assert out.startswith(f"{TAP}: ok, 0 nodes")


def test_unknown_cell_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path, "etchloop_hv__nand9_1")
    assert code == 1
    assert out == "etchloop_hv__nand9_1: FAIL, not a cell of etchloop.cells\n"


# the report

def test_report_names_its_command_and_commit(listed, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(contacts, "commit", lambda: "0123abc")
    root = copied(listed, tmp_path)
    layout_of(root, TAP).unlink()
    report = tmp_path / "reports" / "contacts.md"
    code, _ = run(capsys, root, INV, TAP, "--report", str(report))
    assert code == 1
    lines = report.read_text().splitlines()
    assert lines[0] == "# Contact count"
    assert lines[2].startswith(f"Generated by `python -m etchloop.checks.contacts {INV} {TAP} --report {report} --root {root}` on commit 0123abc.")
    assert f"| {INV} | 4 | 10 | 4 | 0 | 0 | 0 |" in lines
    assert f"| {TAP} | not counted | | | | | |" in lines
    assert lines[-1] == f"- {TAP}: layout build/gds/{TAP}.gds is missing"


def test_report_lists_each_failing_node(tmp_path):
    failing = contacts.Node(db.Box(0, 0, 305, 650), 650, 1, 1, 2)
    text = contacts.report([(INV, contacts.Count([failing]))], "python -m etchloop.checks.contacts", "0123abc")
    assert f"| {INV} | 1 | 1 | 0 | 0 | 0 | 1 |" in text
    assert text.endswith(f"- {INV}: node at x 0 to 0.305, y 0 to 0.65 um, W 0.65 um, 1 licon, room for 2\n")


def test_report_without_a_commit_is_not_written(listed, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(contacts, "REPOSITORY", tmp_path / "nowhere")
    report = tmp_path / "contacts.md"
    code, out = run(capsys, listed, INV, "--report", str(report))
    assert code == 1
    assert "not written: git cannot name the commit" in out
    assert not report.exists()


def test_commit_is_named_by_git():
    assert contacts.commit()
