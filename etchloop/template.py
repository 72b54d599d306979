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

TAP_SITES = 2
P_TAP = (0.25, 0.175, 0.71, 0.465)
N_TAP = (0.25, 2.66, 0.71, 3.465)
TAP_NWELL_OVERHANG = 0.25
TAP_HVI_OVERHANG = 0.30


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


def wells(canvas, hvntm=True, nwell_overhang=0.0, hvi_overhang=0.0):
    width = canvas.width
    canvas.box("nwell", -nwell_overhang, NWELL_BOTTOM, width + nwell_overhang, NWELL_TOP)
    canvas.box("hvi", -hvi_overhang, -HVI_OVERHANG, width + hvi_overhang, ROW + HVI_OVERHANG)
    if hvntm:
        canvas.box("hvntm", 0, HVNTM_BOTTOM, width, HVNTM_TOP)


def implants(canvas):
    canvas.box("psdm", 0, 0, canvas.width, PSDM_STRIP)
    canvas.box("nsdm", 0, PSDM_STRIP, canvas.width, IMPLANT_EDGE)
    canvas.box("psdm", 0, IMPLANT_EDGE, canvas.width, ROW)


def bulk_labels(canvas):
    """VPB on the nwell and VNB on the substrate, as the kit's cells label them."""
    x = snap(canvas.width / 2)
    canvas.label("nwell.label", "VPB", x, snap((NWELL_BOTTOM + ROW) / 2))
    canvas.label("pwell.label", "VNB", x, snap((PSDM_STRIP + N_BAND[0]) / 2))


def boundary(canvas):
    canvas.box("prboundary", 0, 0, canvas.width, ROW)


def frame(canvas, hvntm=True, implant=True):
    """Everything that the template gives a logic or fill cell."""
    rails(canvas)
    wells(canvas, hvntm=hvntm)
    if implant:
        implants(canvas)
    bulk_labels(canvas)
    boundary(canvas)
