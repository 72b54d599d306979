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


def half(canvas, sizes, gate_left, output, load_side, load_name):
    """Draw the inverter for `output` with its gate's left edge at gate_left and its load on load_side (-1 left, +1 right).

    The load is a narrow PMOS that shares the inverter PMOS's source. Its
    gate is the inverter's gate, joined to it by a poly bar below the P band,
    so the pair needs a single gate contact in the gate contact row.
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
    shared = shared_source(inverter_p)
    bare = 1 if load_side < 0 else 0
    lplan = pcell.plan("p", load["w"], load["l"], 1, (bare,))
    if load_side < 0:
        load_left = gate_left - shared - load["l"]
    else:
        load_left = gate_right + shared
    placed = pcell.place(canvas, "p", load["w"], load["l"], 1, load_left - lplan.gates[0][0], top - load["w"], (bare,))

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
    pin(canvas, (low[0], low[1], low[2], high[3]), output, "up")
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
    canvas.box("poly", left, template.snap(placed.top + rules.drawn("poly.8")), right, top)
    return left, right


def input_pin(canvas, placed, finger, name, side):
    """A gate contact on a tree finger and its pin, on the nearest li1 track on `side` (-1 left, +1 right)."""
    left, right = column(canvas, placed, finger, pad_top())
    centre = template.snap((left + right) / 2)
    pad = gate_contact(canvas, centre, template.GATE_ROW)
    tracks = template.li1_tracks(canvas.width)
    if side < 0:
        track = max(t for t in tracks if t <= centre + 1e-9)
    else:
        track = min(t for t in tracks if t >= centre - 1e-9)
    return gap_pin(canvas, pad, track, name)


def tree_fingers(placed, names):
    manifest = []
    for entry in placed.manifest(""):
        entry["device"] = names[entry["finger"]]
        manifest.append(entry)
    return manifest
