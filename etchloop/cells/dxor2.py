from etchloop import pcell, rules, template
from etchloop.cells import Device, dcvsl
from etchloop.cells.wiring import li1, mcon, met1_wire, reach_box, strap_to_rail

NAMES = ["etchloop_hv__dxor2_1"]
INPUTS = dcvsl.INPUTS
OUTPUTS = dcvsl.OUTPUTS
PAIRS = dcvsl.PAIRS
FUNCTIONS = {"X": "A^B", "X_N": "!(A^B)"}

# two tree strips, left to right:
#   VGND, A, leg_a, B_N, node_x, B, leg_a_n | leg_a, B, node_x_n, B_N, leg_a_n, A_N, VGND
FIRST = ["base_a", "x_b_n", "x_b"]
SECOND = ["x_n_b", "x_n_b_n", "base_a_n"]
NODE_X = 2.775
NODE_X_N = 3.515
LEG = 0.925


def topology(name):
    # A or A_N picks a leg, and B or B_N steers that leg to node_x (A != B)
    # or to node_x_n (A == B)
    return [
        Device("base_a", "n", drain="leg_a", gate="A", source="VGND", bulk="VNB", size="tree_a"),
        Device("base_a_n", "n", drain="leg_a_n", gate="A_N", source="VGND", bulk="VNB", size="tree_a"),
        Device("x_b_n", "n", drain="node_x", gate="B_N", source="leg_a", bulk="VNB", size="tree_b"),
        Device("x_b", "n", drain="node_x", gate="B", source="leg_a_n", bulk="VNB", size="tree_b"),
        Device("x_n_b", "n", drain="node_x_n", gate="B", source="leg_a", bulk="VNB", size="tree_b"),
        Device("x_n_b_n", "n", drain="node_x_n", gate="B_N", source="leg_a_n", bulk="VNB", size="tree_b"),
    ] + dcvsl.stage()


def arrange(sizes):
    """The plans and x of the two tree strips, and the left edge of the X half's gate."""
    devices = topology(NAMES[0])
    strips = [pcell.plan("n", *dcvsl.levels(devices, names, sizes), 3) for names in (FIRST, SECOND)]
    gate_left = dcvsl.EDGE + dcvsl.end_length(sizes)
    # the first gate contact also keeps li.3 from the X_N half's load drain,
    # which reaches down to the node_x track
    load, bare = dcvsl.load_of(sizes, gate_left, +1)
    drain = load.strap(1 - bare)
    clear = drain[2] + rules.drawn("li.3") + rules.drawn("licon.1") / 2 + rules.margin("li.5") - strips[0].l / 2
    reach = dcvsl.reach(sizes)
    first = template.snap(max(gate_left + sizes["inverter_n"]["l"] + reach, clear) - strips[0].gates[0][0])
    second = template.snap(first + strips[0].length + rules.drawn("hvdifftap.15a"))
    return strips, (first, second), template.snap(second + strips[1].gates[2][1] + reach)


def sites(name, sizes):
    cell = sizes[name]
    return dcvsl.sites(arrange(cell)[2], cell)


def draw(canvas, sizes):
    strips, (first_x, second_x), right_gate = arrange(sizes)
    space, width = rules.drawn("poly.2"), rules.drawn("poly.1a")

    # X_N half, two tree strips and the X half
    left, manifest = dcvsl.half(canvas, sizes, dcvsl.EDGE + dcvsl.end_length(sizes), "X_N", +1, "load_x")
    first = pcell.place(canvas, "n", strips[0].widths, strips[0].l, 3, first_x, template.N_BAND[0])
    second = pcell.place(canvas, "n", strips[1].widths, strips[1].l, 3, second_x, template.N_BAND[0])
    right, more = dcvsl.half(canvas, sizes, right_gate, "X", -1, "load_x_n")
    manifest += more + dcvsl.tree_fingers(first, FIRST) + dcvsl.tree_fingers(second, SECOND)

    # inputs, one contact each, clear of the node risers, the X_N half's load drain and the X gate
    wiring = [first.strap(2)[0:3:2], second.strap(1)[0:3:2], left.load_drain[0:3:2], right.pad[0:3:2]]
    dcvsl.input_pins(canvas, [(first, 0, "A", +1), (second, 2, "A_N", +1), (first, 1, "B_N", -1), (first, 2, "B", +1)], wiring)

    # second B gate, joined to the first across the break at the contact's height
    top = dcvsl.pad_top()
    dcvsl.column(canvas, second, 0, top)
    canvas.box("poly", first.gate(2)[1], template.snap(2 * template.GATE_ROW - top), second.gate(0)[0], top)

    # second B_N gate, bridged over both B contacts
    bar = template.snap(top + space)
    for placed in (first, second):
        dcvsl.column(canvas, placed, 1, bar + width)
    canvas.box("poly", first.gate(1)[0], bar, second.gate(1)[1], bar + width)

    strap_to_rail(canvas, first, 0, "VGND")
    strap_to_rail(canvas, second, 3, "VGND")

    # leg_a on li1 under the tree, leg_a_n on met1
    low = rules.drawn("li.3") + template.RAIL_LI1_HALF
    for placed, region in ((first, 1), (second, 0)):
        strap = placed.strap(region)
        li1(canvas, strap[0], template.snap(low), strap[2], strap[3])
    li1(canvas, first.strap(1)[0], template.snap(low), second.strap(0)[2], template.snap(low + rules.drawn("li.1")))
    for placed, region in ((first, 3), (second, 2)):
        strap = placed.strap(region)
        li1(canvas, strap[0], reach_box(0, LEG)[1], strap[2], strap[3])
    met1_wire(canvas, first.contacts(3)[0][0], second.contacts(2)[0][0], LEG)

    # node_x and node_x_n on met1 above the gate contact row
    for placed, region, track in ((first, 2, NODE_X), (second, 1, NODE_X_N)):
        strap = placed.strap(region)
        li1(canvas, strap[0], strap[1], strap[2], reach_box(0, track)[3])
    for half, track in ((right, NODE_X), (left, NODE_X_N)):
        li1(canvas, half.pad[0], half.pad[1], half.pad[2], reach_box(0, track)[3])
    drain = left.load_drain
    li1(canvas, drain[0], reach_box(0, NODE_X)[1], drain[2], drain[3])
    met1_wire(canvas, left.load_contact, right.column, NODE_X)
    mcon(canvas, first.contacts(2)[0][0], NODE_X)
    met1_wire(canvas, left.column, right.load_contact, NODE_X_N)
    mcon(canvas, second.contacts(1)[0][0], NODE_X_N)
    return manifest
