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
    template.wells(canvas)
    implants(canvas)
    tap(canvas, template.P_TAP, "VGND")
    tap(canvas, template.N_TAP, "VPWR")
    template.bulk_labels(canvas)
    template.boundary(canvas)
    return []


def implants(canvas):
    """The row's implants, with the N tap's nsdm rising above the implant edge in psdm."""
    around = rules.drawn("n/psd.5b")
    left, _, right, top = template.N_TAP
    island = (template.snap(left - around), template.snap(right + around))
    top = template.snap(top + around)
    side = template.IMPLANT_SIDE
    outer = (-side, canvas.width + side)
    canvas.box("psdm", outer[0], 0, outer[1], template.PSDM_STRIP)
    canvas.box("nsdm", outer[0], template.PSDM_STRIP, outer[1], template.IMPLANT_EDGE)
    canvas.box("nsdm", island[0], template.IMPLANT_EDGE, island[1], top)
    # psdm beside the island, where a neighbour's P diffusion may lie within
    # n/psd.5a of the shared side
    canvas.box("psdm", outer[0], template.IMPLANT_EDGE, island[0], top)
    canvas.box("psdm", island[1], template.IMPLANT_EDGE, outer[1], top)
    canvas.box("psdm", outer[0], top, outer[1], template.ROW)
