from etchloop import pcell, rules, template
from etchloop.cells import Device
from etchloop.cells.wiring import li1, pin_strap, poly_contact, strap_to_rail

NAMES = ["etchloop_hv__tie_1"]
INPUTS = []
OUTPUTS = ["HI", "LO"]
FUNCTIONS = {"HI": "1", "LO": "0"}
SITES = 7


def topology(name):
    # each driver's gate is held by a diode-connected device, so there is no
    # second stable state for a pull on HI or LO to find during power-up
    return [
        Device("drive_lo", "n", drain="LO", gate="lo_gate", source="VGND", bulk="VNB", size="n"),
        Device("hold_low", "n", drain="hi_gate", gate="hi_gate", source="VGND", bulk="VNB", size="n"),
        Device("hold_high", "p", drain="lo_gate", gate="lo_gate", source="VPWR", bulk="VPB", size="p"),
        Device("drive_hi", "p", drain="HI", gate="hi_gate", source="VPWR", bulk="VPB", size="drive"),
    ]


FINGERS = {"n": ["drive_lo", "hold_low"], "p": ["hold_high", "drive_hi", "drive_hi"]}


def draw(canvas, sizes):
    n, p, drive = sizes["n"], sizes["p"], sizes["drive"]
    if (drive["w"], drive["l"], drive.get("fingers", 1)) != (p["w"], p["l"], 2):
        raise ValueError("the tie cell's PMOS shares one diffusion: drive and p need equal W and L, drive two fingers")
    pplan = pcell.plan("p", p["w"], p["l"], 3)
    nplan = pcell.plan("n", n["w"], n["l"], 2)
    x = template.snap((canvas.width - pplan.length) / 2)
    shift = template.snap(pplan.gates[0][0] - nplan.gates[0][0])
    pfet = pcell.place(canvas, "p", p["w"], p["l"], 3, x, template.P_BAND[1] - p["w"])
    nfet = pcell.place(canvas, "n", n["w"], n["l"], 2, x + shift, template.N_BAND[0])
    for finger in (0, 1):
        if abs(nfet.gate(finger)[0] - pfet.gate(finger)[0]) > 1e-9:
            raise ValueError("tie cell gates must share their columns")
    cap = rules.drawn("poly.8")
    pads = []
    for finger in (0, 1, 2):
        left, right = pfet.gate(finger)
        bottom = nfet.top + cap if finger < 2 else template.GATE_ROW - 0.2
        canvas.box("poly", left, template.snap(bottom), right, pfet.y - cap)
        pads.append(poly_contact(canvas, (left + right) / 2, template.GATE_ROW))
    strap_to_rail(canvas, nfet, 1, "VGND")
    strap_to_rail(canvas, pfet, 1, "VPWR")
    strap_to_rail(canvas, pfet, 3, "VPWR")
    # lo_gate: left PMOS drain down to the first column's pad
    high = pfet.strap(0)
    li1(canvas, high[0], pads[0][1], high[2], high[3])
    li1(canvas, high[0], pads[0][1], pads[0][2], pads[0][3])
    # hi_gate: right NMOS drain up to a bar over the second and third pads
    low = nfet.strap(2)
    li1(canvas, low[0], low[1], low[2], pads[1][3])
    li1(canvas, pads[1][0], pads[1][1], pads[2][2], pads[1][3])
    pin_strap(canvas, nfet, 0, "LO", "up")
    pin_strap(canvas, pfet, 2, "HI", "down")
    manifest = []
    for placed, kind in ((nfet, "n"), (pfet, "p")):
        for finger in placed.manifest(""):
            finger["device"] = FINGERS[kind][finger["finger"]]
            manifest.append(finger)
    return manifest
