from etchloop import pcell, rules, template
from etchloop.cells.wiring import li1

NAMES = ["etchloop_hv__tap_1"]
INPUTS = []
OUTPUTS = []
FUNCTIONS = {}
SITES = template.TAP_SITES
TEMPLATE = False


def topology(name):
    return []


def tap(canvas, box, rail):
    """A tap with a column of licons, strapped on li1 to its rail."""
    x1, y1, x2, y2 = box
    canvas.box("tap", x1, y1, x2, y2)
    half = rules.drawn("licon.1") / 2
    if (x2 - x1) / 2 - half < rules.drawn("licon.7"):
        raise ValueError("a tap must enclose its licons by licon.7 across its width")
    x = (x1 + x2) / 2
    column = [(x, y1 + y) for y in pcell.licon_column(y2 - y1, rules.drawn("licon.5a"))]
    for cx, cy in column:
        canvas.box("licon1", template.snap(cx - half), template.snap(cy - half), template.snap(cx + half), template.snap(cy + half))
    left, bottom, right, top = pcell.strap(column)
    if rail == "VGND":
        li1(canvas, left, 0, right, top)
    else:
        li1(canvas, left, bottom, right, template.ROW)


def draw(canvas, sizes):
    template.rails(canvas)
    template.wells(canvas, nwell_overhang=template.TAP_NWELL_OVERHANG, hvi_overhang=template.TAP_HVI_OVERHANG)
    around = rules.drawn("n/psd.5a")
    n = template.N_TAP
    # the nsdm of the n tap joins the nsdm below it, so the psdm stripe along
    # VPWR stays whole and rows mirrored at any offset meet plain edges
    top = template.snap(n[3] + around)
    canvas.box("psdm", 0, 0, canvas.width, template.PSDM_STRIP)
    canvas.box("nsdm", 0, template.PSDM_STRIP, canvas.width, top)
    canvas.box("psdm", 0, top, canvas.width, template.ROW)
    tap(canvas, template.P_TAP, "VGND")
    tap(canvas, n, "VPWR")
    template.bulk_labels(canvas)
    template.boundary(canvas)
    return []
