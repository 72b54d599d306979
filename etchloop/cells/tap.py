from etchloop import rules, template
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
    size, space = rules.drawn("licon.1"), rules.drawn("licon.2")
    enclosure = rules.drawn("licon.5a")
    if (x2 - x1 - size) / 2 < rules.drawn("licon.7"):
        raise ValueError("a tap must enclose its licons by licon.7 across its width")
    count = max(1, int((y2 - y1 - 2 * enclosure + space + 1e-9) // (size + space)))
    span = count * size + (count - 1) * space
    x = (x1 + x2) / 2
    half = size / 2
    bottom = y1 + (y2 - y1 - span) / 2
    for k in range(count):
        y = bottom + k * (size + space)
        canvas.box("licon1", template.snap(x - half), template.snap(y), template.snap(x + half), template.snap(y + size))
    over = rules.drawn("li.5")
    side = rules.margin("li.5")
    if rail == "VGND":
        li1(canvas, x - half - side, 0, x + half + side, bottom + span + over)
    else:
        li1(canvas, x - half - side, bottom - over, x + half + side, template.ROW)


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
