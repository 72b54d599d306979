from etchloop import pcell, rules, template
from etchloop.cells import Device
from etchloop.cells.wiring import gate_contact, li1, pin, strap_to_rail

NAMES = ["etchloop_hv__inv_1"]
INPUTS = ["A"]
OUTPUTS = ["Y"]
FUNCTIONS = {"Y": "!A"}
SITES = 3


def topology(name):
    return [
        Device("n", "n", drain="Y", gate="A", source="VGND", bulk="VNB", size="n"),
        Device("p", "p", drain="Y", gate="A", source="VPWR", bulk="VPB", size="p"),
    ]


def draw(canvas, sizes):
    n, p = sizes["n"], sizes["p"]
    length = pcell.plan("n", n["w"], n["l"], 1).length
    x = template.snap((canvas.width - length) / 2)
    nfet = pcell.place(canvas, "n", n["w"], n["l"], 1, x, template.N_BAND[0])
    pfet = pcell.place(canvas, "p", p["w"], p["l"], 1, x, template.P_BAND[1] - p["w"])
    if abs(nfet.gate(0)[0] - pfet.gate(0)[0]) > 1e-9:
        raise ValueError("inverter gates must share one column")
    cap = rules.drawn("poly.8")
    gate_left, gate_right = nfet.gate(0)
    canvas.box("poly", gate_left, nfet.top + cap, gate_right, pfet.y - cap)
    gate_contact(canvas, (gate_left + gate_right) / 2, template.GATE_ROW, name="A")
    strap_to_rail(canvas, nfet, 0, "VGND")
    strap_to_rail(canvas, pfet, 0, "VPWR")
    low = nfet.strap(1)
    high = pfet.strap(1)
    pin(canvas, (low[0], low[1], low[2], high[3]), "Y", "up")
    return nfet.manifest("n") + pfet.manifest("p")
