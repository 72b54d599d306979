import itertools
import math
from dataclasses import dataclass

from etchloop import pcell, rules, template
from etchloop.cells import Device
from etchloop.cells.wiring import gap_pin, gate_contact, pin, strap_to_rail

INPUTS = ["A", "A_N", "B", "B_N"]
OUTPUTS = ["X", "X_N"]
PAIRS = [("A", "A_N"), ("B", "B_N")]
# diffusion 0.025 um further in from the sides than half of hvdifftap.15a,
# which brings each input pin's li1 track clear of the risers beside it
EDGE = 0.185


def stage():
    """The cross-coupled loads and the two output inverters that every DCVSL cell shares."""
    return [
        Device("load_x", "p", drain="node_x", gate="node_x_n", source="VPWR", bulk="VPB", size="load"),
        Device("load_x_n", "p", drain="node_x_n", gate="node_x", source="VPWR", bulk="VPB", size="load"),
        Device("x_down", "n", drain="X", gate="node_x", source="VGND", bulk="VNB", size="inverter_n"),
        Device("x_up", "p", drain="X", gate="node_x", source="VPWR", bulk="VPB", size="inverter_p"),
        Device("x_n_down", "n", drain="X_N", gate="node_x_n", source="VGND", bulk="VNB", size="inverter_n"),
        Device("x_n_up", "p", drain="X_N", gate="node_x_n", source="VPWR", bulk="VPB", size="inverter_p"),
    ]


@dataclass
class Half:
    """An output inverter with the load whose gate it shares, as drawn."""

    n: pcell.Placed
    p: pcell.Placed
    load: pcell.Placed
    pad: tuple
    column: float
    drain: int

    @property
    def gate(self):
        return self.n.gate(0)

    @property
    def load_drain(self):
        """The li1 strap over the load's drain contacts."""
        return self.load.strap(self.drain)

    @property
    def load_contact(self):
        """x of the load drain's contact column."""
        return self.load.contacts(self.drain)[0][0]


def end_length(sizes):
    """From an inverter NMOS's outer diffusion edge to its gate."""
    inverter_n = sizes["inverter_n"]
    return pcell.plan("n", inverter_n["w"], inverter_n["l"], 1).gates[0][0]


def shared_source(inverter_p):
    """Length of the source that an inverter PMOS and its load share, from the inverter's gate to the load's."""
    end = pcell.plan("p", inverter_p["w"], inverter_p["l"], 1).regions[0]
    return template.snap(max(end[1] - end[0], rules.drawn("poly.7")) + rules.drawn("poly.4"))


def load_of(sizes, gate_left, load_side):
    """The load beside an inverter whose gate's left edge is at gate_left, placed but not yet drawn, and its bare region.

    The load is a narrow PMOS that shares the inverter PMOS's source, on
    load_side (-1 left, +1 right).
    """
    inverter_n, inverter_p, load = sizes["inverter_n"], sizes["inverter_p"], sizes["load"]
    shared = shared_source(inverter_p)
    bare = 1 if load_side < 0 else 0
    lplan = pcell.plan("p", load["w"], load["l"], 1, (bare,))
    if load_side < 0:
        load_left = gate_left - shared - load["l"]
    else:
        load_left = gate_left + inverter_n["l"] + shared
    return pcell.Placed(lplan, load_left - lplan.gates[0][0], template.P_BAND[1] - load["w"]), bare


def half(canvas, sizes, gate_left, output, load_side, load_name):
    """Draw the inverter for `output` with its gate's left edge at gate_left and its load on load_side (-1 left, +1 right).

    The load's gate is the inverter's gate, joined to it by a poly bar below
    the P band, so the pair needs a single gate contact in the gate contact row.
    """
    inverter_n, inverter_p, load = sizes["inverter_n"], sizes["inverter_p"], sizes["load"]
    top = template.P_BAND[1]
    nplan = pcell.plan("n", inverter_n["w"], inverter_n["l"], 1)
    pplan = pcell.plan("p", inverter_p["w"], inverter_p["l"], 1)
    n = pcell.place(canvas, "n", inverter_n["w"], inverter_n["l"], 1, gate_left - nplan.gates[0][0], template.N_BAND[0])
    p = pcell.place(canvas, "p", inverter_p["w"], inverter_p["l"], 1, gate_left - pplan.gates[0][0], top - inverter_p["w"])
    gate_right = gate_left + inverter_n["l"]
    if abs(p.gate(0)[1] - gate_right) > 1e-9:
        raise ValueError("an output inverter's two gates must share one column")
    beside, bare = load_of(sizes, gate_left, load_side)
    load_left = beside.gate(0)[0]
    placed = pcell.place(canvas, "p", load["w"], load["l"], 1, beside.x, beside.y, (bare,))

    # gate column, bar and load gate
    cap = rules.drawn("poly.8")
    canvas.box("poly", template.snap(gate_left), template.snap(n.top + cap), template.snap(gate_right), template.snap(p.y - cap))
    bar_top = template.snap(p.y - rules.drawn("poly.4"))
    bar_bottom = template.snap(bar_top - rules.drawn("poly.1a"))
    left, right = min(gate_left, load_left), max(gate_right, load_left + load["l"])
    canvas.box("poly", template.snap(left), bar_bottom, template.snap(right), bar_top)
    canvas.box("poly", template.snap(load_left), bar_bottom, template.snap(load_left + load["l"]), template.snap(placed.y - cap))
    column = template.snap((gate_left + gate_right) / 2)
    pad = gate_contact(canvas, column, template.GATE_ROW)

    # rails and output
    inner, outer = (0, 1) if load_side < 0 else (1, 0)
    strap_to_rail(canvas, n, inner, "VGND")
    strap_to_rail(canvas, p, inner, "VPWR")
    low, high = n.strap(outer), p.strap(outer)
    # the output takes its track on the outer side, away from the gate contact
    pin(canvas, (low[0], low[1], low[2], high[3]), output, "up", side=-load_side)
    name = output.lower()
    manifest = n.manifest(f"{name}_down") + p.manifest(f"{name}_up") + placed.manifest(load_name)
    return Half(n, p, placed, pad, column, 1 - bare), manifest


def reach(sizes):
    """From an inverter's gate to the nearest tree gate, across the shared source, the load's gate and poly.2."""
    return template.snap(shared_source(sizes["inverter_p"]) + sizes["load"]["l"] + rules.drawn("poly.2"))


def pad_top():
    """Top of the poly under a gate contact in the gate contact row."""
    return template.snap(template.GATE_ROW + rules.drawn("licon.1") / 2 + rules.drawn("licon.8"))


def column(canvas, placed, finger, top):
    """Poly from the top of a finger's end cap up to `top`."""
    left, right = placed.gate(finger)
    canvas.box("poly", left, template.snap(placed.finger_top(finger) + rules.drawn("poly.8")), right, top)
    return left, right


def input_pins(canvas, entries, keep_clear=()):
    """Gate contacts on tree fingers and their pins, one for each entry (placed, finger, name, side).

    Each pin reaches the nearest li1 track on its side (-1 left, +1 right) or
    on the other side. Of the choices whose pins keep li.3 from each other and
    from the li1 spans (x1, x2) in keep_clear, which pass the gate contact row,
    the one that turns the fewest pins to their other side is drawn. Returns
    each pin's box by name.
    """
    space = rules.drawn("li.3")
    half = rules.drawn("ct.1") / 2 + rules.drawn("ct.4")
    tracks = template.li1_tracks(canvas.width)
    pads = []
    for placed, finger, name, side in entries:
        left, right = column(canvas, placed, finger, pad_top())
        centre = template.snap((left + right) / 2)
        ahead = [t for t in tracks if (t - centre) * side >= -1e-9]
        behind = [t for t in tracks if (t - centre) * side < -1e-9]
        nearest = [min(group, key=lambda t: abs(t - centre), default=None) for group in (ahead, behind)]
        pads.append((name, gate_contact(canvas, centre, template.GATE_ROW), nearest))

    def apart(a, b):
        return a[1] + space <= b[0] + 1e-9 or b[1] + space <= a[0] + 1e-9

    for turns in sorted(itertools.product((0, 1), repeat=len(pads)), key=lambda turns: (sum(turns), turns)):
        chosen = [nearest[turn] for (_, _, nearest), turn in zip(pads, turns)]
        if None in chosen:
            continue
        spans = [(min(pad[0], track - half), max(pad[2], track + half)) for (_, pad, _), track in zip(pads, chosen)]
        if all(apart(span, other) for k, span in enumerate(spans) for other in list(keep_clear) + spans[k + 1:]):
            return {name: gap_pin(canvas, pad, track, name) for (name, pad, _), track in zip(pads, chosen)}
    names = ", ".join(name for name, _, _ in pads)
    raise ValueError(f"no choice of li1 tracks for the pins {names} keeps li.3 between them and from the wiring around them")


def levels(devices, names, sizes):
    """The W of each finger of a tree strip whose fingers are the devices `names`, and the strip's one L."""
    size = {device.name: sizes[device.size] for device in devices}
    lengths = {size[name]["l"] for name in names}
    if len(lengths) != 1:
        raise ValueError(f"the fingers {', '.join(names)} share one strip and so need one L, not {sorted(lengths)}")
    return [size[name]["w"] for name in names], lengths.pop()


def sites(gate_left, sizes):
    """Sites of a cell whose right-hand inverter has its gate's left edge at gate_left, with EDGE clear of its diffusion on the right as on the left."""
    ends = [pcell.plan(kind, size["w"], size["l"], 1) for kind, size in (("n", sizes["inverter_n"]), ("p", sizes["inverter_p"]))]
    right = gate_left + max(device.length - device.gates[0][0] for device in ends) + EDGE
    return math.ceil(round(right / template.SITE, 6))


def tree_fingers(placed, names):
    manifest = []
    for entry in placed.manifest(""):
        entry["device"] = names[entry["finger"]]
        manifest.append(entry)
    return manifest
