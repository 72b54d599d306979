import klayout.db as db

from etchloop import rules
from etchloop.layers import LAYERS, DBU, nm

ROW = 4.07
SITE = 0.48
SITE_NAME = "etchloop_hv_site"

MET1_PITCH = 0.37
MET1_OFFSET = 0.185
MET1_TRACKS = 11
LI1_PITCH = 0.48
LI1_OFFSET = 0.24

RAIL_MET1_HALF = 0.24
RAIL_LI1_HALF = 0.12

PSDM_STRIP = 0.64
HVNTM_BOTTOM = 0.70
N_BAND = (0.935, 1.80)
P_BAND = (2.66, 3.72)
GATE_ROW = 2.23
NWELL_BOTTOM = 2.28
NWELL_TOP = ROW + 0.20
IMPLANT_EDGE = 2.48
HVNTM_TOP = 2.035
HVI_OVERHANG = 0.50

# past both sides of every cell, so that a cell alone keeps its enclosures
NWELL_SIDE = 0.25
HVNTM_SIDE = 0.25
IMPLANT_SIDE = 0.25
HVI_SIDE = 0.30

TAP_SITES = 3
P_TAP = (0.49, 0.175, 0.95, 0.465)
N_TAP = (0.49, 2.66, 0.95, 3.465)


def met1_tracks():
    return [round(MET1_OFFSET + MET1_PITCH * k, 3) for k in range(MET1_TRACKS)]


def free_met1_tracks():
    """Tracks on which a met1 wire of the drawn width keeps the drawn spacing from both rails."""
    half, space = rules.drawn("m1.1") / 2, rules.drawn("m1.2")
    return [y for y in met1_tracks() if RAIL_MET1_HALF + space <= y - half and y + half <= ROW - RAIL_MET1_HALF - space]


def li1_tracks(width):
    count = round(width / LI1_PITCH)
    return [round(LI1_OFFSET + LI1_PITCH * k, 3) for k in range(count)]


class Canvas:
    """A cell being drawn, with coordinates in micrometres."""

    def __init__(self, layout, name, sites):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = round(sites * SITE, 3)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {name} box in {self.name}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(name)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.label", text, snap((x1 + x2) / 2), snap((y1 + y2) / 2))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rails(canvas):
    """VGND and VPWR on met1 over li1, stitched by a mcon on every site."""
    width = canvas.width
    for net, y in (("VGND", 0.0), ("VPWR", ROW)):
        canvas.box("met1", 0, y - RAIL_MET1_HALF, width, y + RAIL_MET1_HALF)
        canvas.box("li1", 0, y - RAIL_LI1_HALF, width, y + RAIL_LI1_HALF)
        half = rules.drawn("ct.1") / 2
        for x in li1_tracks(width):
            canvas.box("mcon", x - half, y - half, x + half, y + half)
        canvas.pin("met1", net, 0, y - RAIL_MET1_HALF, width, y + RAIL_MET1_HALF)


def wells(canvas):
    width = canvas.width
    canvas.box("nwell", -NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, NWELL_TOP)
    canvas.box("hvi", -HVI_SIDE, -HVI_OVERHANG, width + HVI_SIDE, ROW + HVI_OVERHANG)
    canvas.box("hvntm", -HVNTM_SIDE, HVNTM_BOTTOM, width + HVNTM_SIDE, HVNTM_TOP)


def implants(canvas):
    left, right = -IMPLANT_SIDE, canvas.width + IMPLANT_SIDE
    canvas.box("psdm", left, 0, right, PSDM_STRIP)
    canvas.box("nsdm", left, PSDM_STRIP, right, IMPLANT_EDGE)
    canvas.box("psdm", left, IMPLANT_EDGE, right, ROW)


def bulk_labels(canvas):
    """VPB on the nwell and VNB on the substrate, as the kit's cells label them."""
    x = snap(canvas.width / 2)
    canvas.label("nwell.label", "VPB", x, snap((NWELL_BOTTOM + ROW) / 2))
    canvas.label("pwell.label", "VNB", x, snap((PSDM_STRIP + N_BAND[0]) / 2))


def boundary(canvas):
    canvas.box("prboundary", 0, 0, canvas.width, ROW)


def frame(canvas):
    """Everything that the template gives a logic or fill cell."""
    rails(canvas)
    wells(canvas)
    implants(canvas)
    bulk_labels(canvas)
    boundary(canvas)
