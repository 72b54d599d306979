from etchloop import pcell, rules, template
from etchloop.cells import Device, dcvsl
from etchloop.cells.wiring import li1, met1_wire, reach_box, strap_to_rail

NAMES = ["etchloop_hv__dand2_1"]
INPUTS = dcvsl.INPUTS
OUTPUTS = dcvsl.OUTPUTS
PAIRS = dcvsl.PAIRS
FUNCTIONS = {"X": "A&B", "X_N": "!(A&B)"}

# the tree strip, left to right: VGND, B_N, node_x_n, A_N, VGND, B, stack, A, node_x
FINGERS = ["x_n_b", "x_n_a", "x_b", "x_a"]
GATES = ["B_N", "A_N", "B", "A"]
# side of its gate on which each input pin meets its li1 track, away from the risers
SIDES = [-1, +1, +1, -1]
TRACK = 3.515


def topology(name):
    # node_x falls through the series pair when A and B are high, node_x_n
    # through either of the parallel pair when A_N or B_N is high
    return [
        Device("x_a", "n", drain="node_x", gate="A", source="stack", bulk="VNB", size="tree_a"),
        Device("x_b", "n", drain="stack", gate="B", source="VGND", bulk="VNB", size="tree_b"),
        Device("x_n_a", "n", drain="node_x_n", gate="A_N", source="VGND", bulk="VNB", size="tree_a"),
        Device("x_n_b", "n", drain="node_x_n", gate="B_N", source="VGND", bulk="VNB", size="tree_b"),
    ] + dcvsl.stage()


def arrange(sizes):
    """The tree strip's plan and x, and the left edge of the X half's gate."""
    widths, length = dcvsl.levels(topology(NAMES[0]), FINGERS, sizes)
    strip = pcell.plan("n", widths, length, 4)
    left = dcvsl.EDGE + dcvsl.end_length(sizes) + sizes["inverter_n"]["l"]
    x = template.snap(left + dcvsl.reach(sizes) - strip.gates[0][0])
    return strip, x, template.snap(x + strip.gates[3][1] + dcvsl.reach(sizes))


def sites(name, sizes):
    cell = sizes[name]
    return dcvsl.sites(arrange(cell)[2], cell)


def draw(canvas, sizes):
    strip, x, right_gate = arrange(sizes)

    # X_N half, the tree and the X half, left to right
    left, manifest = dcvsl.half(canvas, sizes, dcvsl.EDGE + dcvsl.end_length(sizes), "X_N", +1, "load_x")
    nfet = pcell.place(canvas, "n", strip.widths, strip.l, 4, x, template.N_BAND[0])
    right, more = dcvsl.half(canvas, sizes, right_gate, "X", -1, "load_x_n")
    manifest += more + dcvsl.tree_fingers(nfet, FINGERS)
    # node_x_n rises past the contact row, and node_x runs along it to the X gate
    risers = [nfet.strap(1)[0:3:2], (nfet.strap(4)[0], right.pad[2])]
    pins = dcvsl.input_pins(canvas, [(nfet, finger, name, side) for finger, (name, side) in enumerate(zip(GATES, SIDES))], risers)

    # tree regions: VGND, node_x_n, VGND, stack, node_x
    strap_to_rail(canvas, nfet, 0, "VGND")
    strap_to_rail(canvas, nfet, 2, "VGND")
    space, width = rules.drawn("li.3"), rules.drawn("li.1")
    channel = template.snap(pins["B_N"][3] + space)

    # node_x_n: up from the tree into a channel over it, across to the X half's load drain and back down to the X_N gate
    riser = nfet.strap(1)
    li1(canvas, riser[0], riser[1], riser[2], channel + width)
    drain = right.load_drain
    li1(canvas, drain[0], channel, drain[2], drain[3])
    descent = template.snap(pins["B_N"][0] - space)
    li1(canvas, descent - width, channel, drain[2], channel + width)
    li1(canvas, descent - width, left.pad[1], descent, channel + width)
    li1(canvas, left.pad[0], left.pad[1], descent, left.pad[3])

    # node_x: along the gate contact row to the X gate, then on met1 to the X_N half's load drain
    riser = nfet.strap(4)
    li1(canvas, riser[0], riser[1], riser[2], right.pad[3])
    li1(canvas, riser[0], right.pad[1], right.pad[2], right.pad[3])
    landing = reach_box(right.column, TRACK)
    li1(canvas, right.pad[0], right.pad[1], right.pad[2], landing[3])
    met1_wire(canvas, right.column, left.load_contact, TRACK)
    return manifest
