import klayout.db as db
import pytest

from etchloop import rules, template
from etchloop.cells import fill, tap
from etchloop.layers import DBU, LAYERS

ROW = template.ROW
N_BOTTOM, N_TOP = template.N_BAND
P_BOTTOM, P_TOP = template.P_BAND
P_TAP_LEFT, P_TAP_BOTTOM, P_TAP_RIGHT, P_TAP_TOP = template.P_TAP
N_TAP_LEFT, N_TAP_BOTTOM, N_TAP_RIGHT, N_TAP_TOP = template.N_TAP
TAP_WIDTH = template.TAP_SITES * template.SITE
LICON_HALF = rules.drawn("licon.1") / 2


def at_least(value, name, what):
    value = round(value, 6)
    need = rules.drawn(name)
    assert value >= need, f"{name}: {what} is {value:g} um, drawn rule {need:g} um"


def apart_or_merged(gap, name, what):
    gap = round(gap, 6)
    need = rules.drawn(name)
    assert gap <= 0 or gap >= need, f"{name}: {what} stand {gap:g} um apart, drawn rule {need:g} um or merged"


def about_vgnd(y):
    return -y


def about_vpwr(y):
    return 2 * ROW - y


def drawn_cell(draw, sites):
    layout = db.Layout()
    layout.dbu = DBU
    canvas = template.Canvas(layout, "drawn", sites)
    draw(canvas)
    return layout, canvas


def layer_region(drawn, name):
    layout, canvas = drawn
    return db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def implant_stack(drawn, x):
    """The psdm and nsdm spans along a vertical cut through a drawn cell at x."""
    cut = db.Region(db.Box(round(x / DBU), round(-1 / DBU), round(x / DBU) + 1, round((ROW + 1) / DBU)))
    stack = {}
    for name in ("psdm", "nsdm"):
        for polygon in (layer_region(drawn, name) & cut).each():
            box = polygon.bbox()
            stack.setdefault(name, []).append((box.bottom * DBU, box.top * DBU))
    return stack


LOGIC_CELL = drawn_cell(template.frame, 1)
TAP_CELL = drawn_cell(lambda canvas: tap.draw(canvas, {}), template.TAP_SITES)
LOGIC = implant_stack(LOGIC_CELL, template.SITE / 2)
TAP = implant_stack(TAP_CELL, TAP_WIDTH / 2)
TAP_SIDE = implant_stack(TAP_CELL, 0.001)


def test_logic_implants_span_the_cell():
    for name in ("psdm", "nsdm"):
        for polygon in layer_region(LOGIC_CELL, name).each():
            box = polygon.bbox()
            side = round(template.IMPLANT_SIDE / DBU)
            assert polygon.is_box() and (box.left, box.right) == (-side, round(template.SITE / DBU) + side), (
                f"{name} of a logic cell is drawn in strips across the cell and past its sides")


def merged(spans):
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1] + 1e-9:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return joined


def n_tap_nsdm():
    for low, high in TAP["nsdm"]:
        if low <= N_TAP_BOTTOM and N_TAP_TOP <= high:
            return low, high
    raise AssertionError("the tap cell draws no nsdm over its N tap")


def test_constants_lie_on_grid():
    values = [ROW, template.SITE, template.PSDM_STRIP, template.HVNTM_BOTTOM, template.HVNTM_TOP,
              template.GATE_ROW, template.NWELL_BOTTOM, template.NWELL_TOP, template.IMPLANT_EDGE,
              template.HVI_OVERHANG, template.NWELL_SIDE, template.HVNTM_SIDE, template.HVI_SIDE, template.IMPLANT_SIDE,
              *template.N_BAND, *template.P_BAND, *template.P_TAP, *template.N_TAP]
    off = [v for v in values if abs(template.snap(v) - v) > 1e-9]
    assert not off, f"template coordinates off the 5 nm grid: {off}"


def test_vertical_order():
    order = [0, P_TAP_BOTTOM, P_TAP_TOP, template.HVNTM_BOTTOM, N_BOTTOM, N_TOP, template.GATE_ROW,
             template.NWELL_BOTTOM, P_BOTTOM, P_TOP, ROW]
    assert order == sorted(order), f"template edges out of order: {order}"
    assert template.PSDM_STRIP < template.HVNTM_BOTTOM < N_BOTTOM < N_TOP < template.HVNTM_TOP < P_BOTTOM
    assert template.NWELL_BOTTOM <= N_TAP_BOTTOM < N_TAP_TOP <= ROW


@pytest.mark.parametrize("name", ["hvdifftap.18", "hvdifftap.24"])
def test_n_band_to_nwell(name):
    at_least(template.NWELL_BOTTOM - N_TOP, name, "N band top to nwell edge")


def test_nwell_encloses_p_band():
    at_least(P_BOTTOM - template.NWELL_BOTTOM, "hvdifftap.17", "nwell edge to P band bottom")
    at_least(template.NWELL_TOP - P_TOP, "hvdifftap.17", "P band top to nwell top in a lone cell")


def test_hvntm_encloses_n_band():
    at_least(N_BOTTOM - template.HVNTM_BOTTOM, "hvntm.3", "HVNTM below the N band")
    at_least(template.HVNTM_TOP - N_TOP, "hvntm.3", "HVNTM above the N band")


def test_hvntm_height():
    at_least(template.HVNTM_TOP - template.HVNTM_BOTTOM, "hvntm.1", "HVNTM strip height")


def test_hvntm_to_p_band():
    at_least(P_BOTTOM - template.HVNTM_TOP, "hvntm.5", "HVNTM to P band")
    at_least(about_vpwr(P_TOP) - template.HVNTM_TOP, "hvntm.5", "HVNTM to the P band mirrored about VPWR")


def test_hvntm_to_p_tap():
    at_least(template.HVNTM_BOTTOM - P_TAP_TOP, "hvntm.6a", "P tap to HVNTM of its own row")
    at_least(P_TAP_BOTTOM - about_vgnd(template.HVNTM_BOTTOM), "hvntm.6a", "P tap to HVNTM mirrored about VGND")


@pytest.mark.parametrize("rail, gap", [
    ("VGND", template.HVNTM_BOTTOM - about_vgnd(template.HVNTM_BOTTOM)),
    ("VPWR", about_vpwr(template.HVNTM_TOP) - template.HVNTM_TOP),
])
def test_mirrored_hvntm(rail, gap):
    apart_or_merged(gap, "hvntm.2", f"HVNTM strips mirrored about {rail}")


@pytest.mark.parametrize("band, gap", [
    ("N", N_BOTTOM - about_vgnd(N_BOTTOM)),
    ("P", about_vpwr(P_TOP) - P_TOP),
])
def test_mirrored_bands(band, gap):
    at_least(gap, "hvdifftap.15a", f"{band} band to its mirror")


def test_n_bands_across_p_tap():
    at_least(N_BOTTOM - about_vgnd(N_BOTTOM), "hvdifftap.25", "N band to its mirror about VGND across the P tap")


def test_p_tap_to_n_bands():
    at_least(N_BOTTOM - P_TAP_TOP, "hvdifftap.15b", "P tap to the N band of its row")
    at_least(P_TAP_BOTTOM - about_vgnd(N_BOTTOM), "hvdifftap.15b", "P tap to the N band mirrored about VGND")


@pytest.mark.parametrize("what, gap", [
    ("P taps mirrored about VGND", P_TAP_BOTTOM - about_vgnd(P_TAP_BOTTOM)),
    ("N taps mirrored about VPWR", about_vpwr(N_TAP_TOP) - N_TAP_TOP),
    ("N tap to the P band mirrored about VPWR", about_vpwr(P_TOP) - N_TAP_TOP),
])
def test_mirrored_taps(what, gap):
    at_least(gap, "difftap.3", what)


def test_p_tap_to_nwell():
    at_least(template.NWELL_BOTTOM - P_TAP_TOP, "hvdifftap.20", "P tap to nwell of its row")
    at_least(P_TAP_BOTTOM - about_vgnd(template.NWELL_BOTTOM), "hvdifftap.20", "P tap to nwell mirrored about VGND")


def test_nwell_encloses_n_tap():
    overhang = template.NWELL_SIDE
    at_least(N_TAP_BOTTOM - template.NWELL_BOTTOM, "hvdifftap.19", "nwell below the N tap")
    at_least(template.NWELL_TOP - N_TAP_TOP, "hvdifftap.19", "nwell above the N tap")
    at_least(N_TAP_LEFT + overhang, "hvdifftap.19", "nwell left of the N tap")
    at_least(TAP_WIDTH + overhang - N_TAP_RIGHT, "hvdifftap.19", "nwell right of the N tap")


@pytest.mark.parametrize("mirrored, gap", [
    ("VGND", template.NWELL_BOTTOM - about_vgnd(template.NWELL_BOTTOM)),
    ("VPWR", about_vpwr(template.NWELL_TOP) - template.NWELL_TOP),
])
def test_mirrored_nwell(mirrored, gap):
    apart_or_merged(gap, "nwell.2a", f"nwells mirrored about {mirrored}")


def test_hvi_reaches_past_nwell():
    above = round(template.NWELL_TOP - ROW, 6)
    assert template.HVI_OVERHANG > above, f"hvnwell.9: HVI reaches {template.HVI_OVERHANG} um past the top edge, nwell {above} um"
    below = max(0.0, -template.NWELL_BOTTOM)
    assert template.HVI_OVERHANG > below, f"hvnwell.9: HVI reaches {template.HVI_OVERHANG} um past the bottom edge, nwell {below} um"
    assert template.HVI_SIDE > template.NWELL_SIDE, (
        f"hvnwell.9: HVI reaches {template.HVI_SIDE} um past the sides, nwell {template.NWELL_SIDE} um")


def test_hvi_encloses_taps():
    outside = template.HVI_OVERHANG
    at_least(P_TAP_BOTTOM + outside, "hvdifftap.22", "HVI below the P tap")
    at_least(ROW + outside - N_TAP_TOP, "hvdifftap.22", "HVI above the N tap")
    at_least(min(P_TAP_LEFT, N_TAP_LEFT) + template.HVI_SIDE, "hvdifftap.22", "HVI left of the taps")
    at_least(TAP_WIDTH + template.HVI_SIDE - max(P_TAP_RIGHT, N_TAP_RIGHT), "hvdifftap.22", "HVI right of the taps")


NARROWEST = drawn_cell(template.frame, min(fill.sites(name, {}) for name in fill.NAMES))


@pytest.mark.parametrize("layer, name", [
    ("nwell", "nwell.1"),
    ("hvi", "hvi.1"),
    ("hvntm", "hvntm.1"),
    ("psdm", "n/psd.1"),
    ("nsdm", "n/psd.1"),
])
def test_narrowest_cell_layer_width(layer, name):
    for polygon in layer_region(NARROWEST, layer).each():
        box = polygon.bbox()
        at_least(min(box.width(), box.height()) * DBU, name, f"{layer} of the narrowest cell alone")


def test_side_overhangs_keep_enclosures():
    # the least distance from a diffusion to its cell's side that any cell
    # may draw: half of hvdifftap.15a, so abutting cells keep that spacing
    nearest = rules.drawn("hvdifftap.15a") / 2
    at_least(nearest + template.NWELL_SIDE, "hvdifftap.17", "nwell past P diffusion at a side")
    at_least(nearest + template.HVNTM_SIDE, "hvntm.3", "HVNTM past N diffusion at a side")
    at_least(nearest + template.HVI_SIDE, "hvdifftap.22", "HVI past diffusion at a side")
    at_least(nearest + template.IMPLANT_SIDE, "n/psd.5a", "implant past diffusion at a side")


def test_tap_psdm_beside_the_n_tap():
    island = [span for span in TAP["nsdm"] if span[0] <= N_TAP_BOTTOM]
    assert island, "the tap cell draws no nsdm over its N tap"
    low, high = island[0]
    arm = N_TAP_LEFT - rules.drawn("n/psd.5b")
    side = dict((layer, merged(spans)) for layer, spans in TAP_SIDE.items())
    assert any(bottom <= template.IMPLANT_EDGE and high <= top for bottom, top in side["psdm"]), (
        "psdm runs along the tap cell's sides from the implant edge past the N tap's nsdm")
    at_least(arm + template.IMPLANT_SIDE, "n/psd.1", "psdm beside the N tap in a tap cell alone")
    assert template.IMPLANT_SIDE <= arm, "the psdm past a neighbour's side stays clear of the tap cell's nsdm"
    at_least(2 * arm, "n/psd.2", "nsdm of two abutting tap cells")


@pytest.mark.parametrize("cell, stack", [("logic", LOGIC), ("tap", TAP), ("tap side", TAP_SIDE)])
def test_implant_widths(cell, stack):
    for layer, spans in stack.items():
        for low, high in spans:
            at_least(high - low, "n/psd.1", f"{layer} from {low:g} to {high:g} um in a lone {cell} cell")


def rows(cell, neighbour, rail):
    """Implant spans of a cell and of its neighbour row mirrored onto it about a rail."""
    flip = about_vgnd if rail == "VGND" else about_vpwr
    joined = {}
    for layer in ("psdm", "nsdm"):
        spans = list(cell[layer]) + [(flip(high), flip(low)) for low, high in neighbour[layer]]
        joined[layer] = merged(spans)
    return joined


STACKS = {"logic": LOGIC, "tap": TAP, "tap side": TAP_SIDE}
PAIRS = [(cell, neighbour, rail) for cell in STACKS for neighbour in STACKS for rail in ("VGND", "VPWR")]


@pytest.mark.parametrize("cell, neighbour, rail", PAIRS, ids=[f"{a}-{b}-{r}" for a, b, r in PAIRS])
def test_implant_spacing_across_mirrored_rows(cell, neighbour, rail):
    for layer, spans in rows(STACKS[cell], STACKS[neighbour], rail).items():
        for (_, top), (bottom, _) in zip(spans, spans[1:]):
            at_least(bottom - top, "n/psd.2", f"{layer} gap from {top:g} to {bottom:g} um, {cell} cell with {neighbour} mirrored about {rail}")


def test_implant_spacing_side_by_side():
    for layer in ("psdm", "nsdm"):
        spans = merged(LOGIC[layer] + TAP_SIDE[layer])
        for (_, top), (bottom, _) in zip(spans, spans[1:]):
            at_least(bottom - top, "n/psd.2", f"{layer} gap from {top:g} to {bottom:g} um, tap beside a logic cell")


def test_nsdm_encloses_n_band():
    at_least(N_BOTTOM - template.PSDM_STRIP, "n/psd.5a", "nsdm below the N band")
    at_least(template.IMPLANT_EDGE - N_TOP, "n/psd.5a", "nsdm above the N band")


def test_psdm_encloses_p_band():
    at_least(P_BOTTOM - template.IMPLANT_EDGE, "n/psd.5a", "psdm below the P band")
    at_least(ROW - P_TOP, "n/psd.5a", "psdm above the P band in a lone cell")


def test_psdm_encloses_p_tap():
    at_least(template.PSDM_STRIP - P_TAP_TOP, "n/psd.5b", "psdm above the P tap")
    at_least(P_TAP_LEFT, "n/psd.5b", "psdm left of the P tap")
    at_least(TAP_WIDTH - P_TAP_RIGHT, "n/psd.5b", "psdm right of the P tap")
    at_least(P_TAP_BOTTOM, "n/psd.5b", "psdm below the P tap in a lone tap cell")


def test_nsdm_encloses_n_tap():
    low, high = n_tap_nsdm()
    at_least(N_TAP_BOTTOM - low, "n/psd.5b", "nsdm below the N tap")
    at_least(high - N_TAP_TOP, "n/psd.5b", "nsdm above the N tap")
    above = db.Region(db.Box(0, round(template.IMPLANT_EDGE / DBU), round(TAP_WIDTH / DBU), round(ROW / DBU)))
    island = (layer_region(TAP_CELL, "nsdm") & above).bbox()
    at_least(N_TAP_LEFT - island.left * DBU, "n/psd.5b", "nsdm left of the N tap")
    at_least(island.right * DBU - N_TAP_RIGHT, "n/psd.5b", "nsdm right of the N tap")


def test_gate_contact_to_bands():
    at_least(template.GATE_ROW - LICON_HALF - N_TOP, "licon.14", "gate licon to N band")
    at_least(P_BOTTOM - template.GATE_ROW - LICON_HALF, "licon.14", "gate licon to P band")


def test_gate_contact_to_p_band():
    at_least(P_BOTTOM - template.GATE_ROW - LICON_HALF, "licon.9", "gate licon to P+ diffusion")


def test_gate_npc_to_bands():
    # the least npc the gate contact can carry; wiring may draw more
    npc = LICON_HALF + rules.drawn("licon.15")
    at_least(template.GATE_ROW - npc - N_TOP, "npc.4", "gate npc to N gates")
    at_least(P_BOTTOM - template.GATE_ROW - npc, "npc.4", "gate npc to P gates")
    at_least(template.GATE_ROW - npc - (N_TOP - rules.drawn("licon.5a")), "licon.13", "gate npc to the highest N licon")
    at_least(P_BOTTOM + rules.drawn("licon.5a") - (template.GATE_ROW + npc), "licon.13", "gate npc to the lowest P licon")


def test_met1_grid():
    assert (template.MET1_PITCH, template.MET1_OFFSET, template.MET1_TRACKS) == (0.37, 0.185, 11), "published met1 tracks"
    at_least(template.MET1_PITCH - rules.drawn("m1.1"), "m1.2", "met1 wires on neighbouring tracks")
    # ROW is a whole number of pitches, so rows flipped about either rail share the grid
    assert abs(ROW - template.MET1_TRACKS * template.MET1_PITCH) < 1e-9
    assert abs(2 * template.MET1_OFFSET - template.MET1_PITCH) < 1e-9


def test_free_met1_tracks():
    half = rules.drawn("m1.1") / 2
    space = rules.drawn("m1.2")
    low = template.RAIL_MET1_HALF + space + half
    high = ROW - template.RAIL_MET1_HALF - space - half
    free = [y for y in template.met1_tracks() if low - 1e-9 <= y <= high + 1e-9]
    assert len(free) == 9, f"m1.2: {len(free)} met1 tracks clear both rails, 9 published"
    assert template.free_met1_tracks() == free, "m1.2: the template's free tracks differ from those clear of the rails"
    steps = {round(b - a, 6) for a, b in zip(free, free[1:])}
    assert steps == {0.37}, f"free met1 tracks step by {steps}"


@pytest.mark.parametrize("sites", [1, 2, 3, 7])
def test_li1_tracks(sites):
    assert (template.LI1_PITCH, template.LI1_OFFSET) == (0.48, 0.24), "published li1 tracks"
    width = round(sites * template.SITE, 3)
    tracks = template.li1_tracks(width)
    assert tracks == [round(0.24 + 0.48 * k, 3) for k in range(sites)]
    assert sorted(round(width - x, 3) for x in tracks) == tracks, "li1 tracks must map onto themselves when a cell flips in x"
    at_least(template.LI1_PITCH - rules.drawn("li.1"), "li.3", "li1 wires on neighbouring tracks")
