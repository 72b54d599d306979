import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from etchloop import margins, rules
from etchloop.checks.drc import DeckError, run
from etchloop.layers import DBU, LAYERS, nm

TABLE = Path(rules.PATH)
PITCH = 16.0
COLUMNS = 16
VHVI_RULES = ("hv.diff.1", "hv.poly.2", "hv.nwell.1", "hv.diff.2", "hv.diff.3a", "hv.poly.3", "hv.poly.4")
EXTRA = dict(margins.FOREIGN_LAYERS)


def drawn(name):
    return rules.drawn(name)


def past(name):
    """One 5 nm step past the drawn value of a minimum."""
    return round(drawn(name) - 0.005, 3)


class Sketch:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        layer, datatype = LAYERS[layer] if layer in LAYERS else EXTRA[layer]
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        return (x1, y1, x2, y2)

    def around(self, layer, inner, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        x1, y1, x2, y2 = inner
        return self.box(layer, round(x1 - left, 3), round(y1 - bottom, 3), round(x2 + right, 3), round(y2 + top, 3))


def hvi(s):
    s.box("hvi", -4, -4, 7, 7)


def n_diffusion(s, box, nsdm=0.3, hvntm=0.4):
    s.box("diff", *box)
    s.around("nsdm", box, nsdm)
    if hvntm is not None:
        s.around("hvntm", box, hvntm)
    return box


def p_diffusion(s, box, psdm=0.3, nwell=0.5):
    s.box("diff", *box)
    if psdm is not None:
        s.around("psdm", box, psdm)
    if nwell is not None:
        s.around("nwell", box, nwell)
    return box


def licon(s, x, y, size=0.17, li=(0.1, 0.015)):
    cut = s.box("licon1", x, y, round(x + size, 3), round(y + size, 3))
    s.around("li1", cut, li[0], li[1])
    return cut


def p_tap(s, x, y, sides=(0.14, 0.06), psdm=0.3):
    cut = licon(s, x, y)
    tap = s.around("tap", cut, *sides)
    s.around("psdm", tap, psdm)
    return tap


def n_tap(s, x, y, sides=(0.14, 0.06), nsdm=0.3, nwell=(0.5,)):
    cut = licon(s, x, y)
    tap = s.around("tap", cut, *sides)
    s.around("nsdm", tap, nsdm)
    s.around("nwell", tap, *nwell)
    return tap


def poly_contact(s, x, y, poly=(0.1, 0.1), npc=0.15, li=(0.1, 0.015)):
    cut = licon(s, x, y, li=li)
    s.around("poly", cut, *poly)
    s.around("npc", cut, npc)
    return cut


def nmos(s, x=0.0, y=0.0, w=0.84, l=0.5, left=0.52, right=0.52, bottom=0.3, top=0.3):
    diff = n_diffusion(s, (x, y, round(x + left + l + right, 3), round(y + w, 3)))
    gate_x = round(x + left, 3)
    s.box("poly", gate_x, round(y - bottom, 3), round(gate_x + l, 3), round(y + w + top, 3))
    return diff


def pmos(s, x=0.0, y=0.0, w=0.84, l=0.5, left=0.52, right=0.52):
    diff = p_diffusion(s, (x, y, round(x + left + l + right, 3), round(y + w, 3)))
    gate_x = round(x + left, 3)
    s.box("poly", gate_x, y - 0.3, round(gate_x + l, 3), round(y + w + 0.3, 3))
    return diff


def mcon(s, x, y, size=0.17, li=(0.02, 0.06), met1=(0.08, 0.05)):
    cut = s.box("mcon", x, y, round(x + size, 3), round(y + size, 3))
    s.around("li1", cut, *li)
    s.around("met1", cut, *met1)
    return cut


def via(s, x, y, size=0.15, met1=(0.105, 0.075)):
    cut = s.box("via", x, y, round(x + size, 3), round(y + size, 3))
    s.around("met1", cut, *met1)
    return cut


@dataclass(frozen=True)
class Case:
    rule: str
    label: str
    passes: bool
    draw: object
    also: frozenset = field(default_factory=frozenset)

    def rules(self):
        named = set(VHVI_RULES) if self.rule == "hv.*" else {self.rule}
        return set(self.also) if self.passes else named | set(self.also)

    def id(self):
        return f"{self.rule} {self.label} {'passes' if self.passes else 'fails'}"


def pair(rule, label, draw, also_passing=(), also_failing=(), values=None):
    """A case at the drawn value, which passes, and one 5 nm step past it, which fails."""
    inside, outside = values or (drawn(rule), past(rule))
    return [Case(rule, label, True, lambda s, v=inside: draw(s, v), frozenset(also_passing)),
            Case(rule, label, False, lambda s, v=outside: draw(s, v), frozenset(also_failing))]


def condition(rule, label, clean, broken, also_failing=()):
    return [Case(rule, label, True, clean), Case(rule, label, False, broken, frozenset(also_failing))]


# diffusion

def difftap_1(s, v):
    n_diffusion(s, (0, 0, v, 1.0), hvntm=None)


def difftap_2(s, v):
    hvi(s)
    nmos(s, w=v)


def difftap_3(s, v):
    hvi(s)
    left = p_tap(s, 0, 0)
    p_tap(s, round(left[2] + v + 0.14, 3), 0)


def hvdifftap_14(s, v):
    hvi(s)
    n_diffusion(s, (0, 0, v, 1.0))


def hvdifftap_15a(s, v):
    hvi(s)
    s.box("diff", 0, 0, 0.5, 1.0)
    s.box("diff", 0.5 + v, 0, 1.0 + v, 1.0)
    s.box("nsdm", -0.3, -0.3, 1.3 + v, 1.3)
    s.box("hvntm", -0.4, -0.4, 1.4 + v, 1.4)


def hvdifftap_15b(s, v):
    # hvntm.3 and hvntm.6a together keep N+ diffusion 0.47 um from a P+ tap
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0), nsdm=0.175, hvntm=0.235)
    p_tap(s, round(0.6 + v + 0.14, 3), 0.3, psdm=0.175)


def hvdifftap_25(s, v):
    # the P+ tap between the two N+ diffusions is 0.29 um wide, with its licon
    # on its long sides, and one HVNTM covers all three
    hvi(s)
    gap = round((v - 0.29) / 2, 3)
    gap = round(gap - gap % 0.005, 3)
    tap_x = round(0.6 + gap, 3)
    for x in (0, round(0.6 + v, 3)):
        diff = s.box("diff", x, 0, round(x + 0.6, 3), 1.0)
        s.around("nsdm", diff, 0.175)
    p_tap(s, round(tap_x + 0.06, 3), 0.27, sides=(0.06, 0.14), psdm=0.175)
    s.box("hvntm", -0.235, -0.235, round(1.435 + v, 3), 1.235)


def nsd_10b(s, v):
    hvi(s)
    tap = s.box("tap", 0, 0, 0.255, round(v / 0.255, 3))
    s.around("psdm", tap, 0.3)


def hvdifftap_16_clean(s):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0), nsdm=0.175, hvntm=0.235)
    p_tap(s, 1.31, 0.3, psdm=0.175)


def hvdifftap_16_butted(s):
    hvi(s)
    s.box("diff", 0, 0, 0.6, 1.0)
    s.box("nsdm", -0.3, -0.3, 0.6, 1.3)
    s.box("hvntm", -0.4, -0.4, 0.6, 1.4)
    licon(s, 0.74, 0.36)
    s.box("tap", 0.6, 0.3, 1.05, 0.59)
    s.box("psdm", 0.6, -0.3, 1.35, 1.3)


def plain_n_diffusion(s):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0))


def marked(layer):
    def draw(s):
        plain_n_diffusion(s)
        s.box(layer, 2.0, 0, 3.0, 1.0)
    return draw


# poly

def poly_1a(s, v):
    hvi(s)
    s.box("poly", 0, 0, v, 1.0)


def poly_2(s, v):
    hvi(s)
    s.box("poly", 0, 0, 0.3, 1.0)
    s.box("poly", 0.3 + v, 0, 0.6 + v, 1.0)


def poly_4(s, v):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0))
    s.box("poly", 0.6 + v, 0, 0.9 + v, 1.0)


def poly_4_touching(s):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0))
    s.box("poly", 0.6, 0.3, 0.9, 0.7)


def poly_5(s, v):
    hvi(s)
    tap = p_tap(s, 0, 0)
    s.box("poly", tap[2] + v, 0, tap[2] + v + 0.3, 1.0)


def poly_6(s, v):
    # a PMOS whose drain is 0.27 um long, then an N+ tap in the same nwell;
    # without a butting tap the gap also breaks difftap.3 and the implant rules
    hvi(s)
    diff = p_diffusion(s, (0, 0, 1.29, 0.84), psdm=None, nwell=None)
    s.box("poly", 0.52, -0.3, 1.02, 1.14)
    tap_x = round(1.02 + v, 3)
    tap = s.box("tap", tap_x, 0.1, round(tap_x + 0.45, 3), 0.39)
    licon(s, round(tap_x + 0.14, 3), 0.16)
    middle = round(tap_x - round((tap_x - diff[2]) / 2 / 0.005) * 0.005, 3)
    s.box("psdm", -0.3, -0.3, middle, 1.14)
    s.box("nsdm", middle, -0.3, round(tap[2] + 0.3, 3), 1.14)
    s.box("nwell", -0.5, -0.5, round(tap[2] + 0.5, 3), 1.34)


def poly_7_left(s, v):
    hvi(s)
    nmos(s, left=v)


def poly_7_right(s, v):
    hvi(s)
    nmos(s, right=v)


def poly_8_bottom(s, v):
    hvi(s)
    nmos(s, bottom=v)


def poly_8_top(s, v):
    hvi(s)
    nmos(s, top=v)


def poly_10_clean(s):
    hvi(s)
    n_diffusion(s, (0, 0, 1.0, 1.0))
    s.box("poly", 1.095, 1.095, 1.6, 1.6)


def poly_10_broken(s):
    hvi(s)
    n_diffusion(s, (0, 0, 1.0, 1.0))
    s.box("poly", 0.5, 0.5, 1.3, 1.3)


def hvpoly_13(s, v):
    hvi(s)
    nmos(s, l=v)


# licon

def licon_1(s, v):
    hvi(s)
    licon(s, 0, 0, size=v)


def licon_2(s, v):
    hvi(s)
    s.box("licon1", 0, 0, 0.17, 0.17)
    s.box("licon1", 0.17 + v, 0, 0.34 + v, 0.17)
    s.box("li1", -0.1, -0.015, 0.44 + v, 0.185)


def diffusion_contact(s, left, bottom, right, top, li=(0.1, 0.015)):
    cut = licon(s, 0, 0, li=li)
    n_diffusion(s, (-left, -bottom, 0.17 + right, 0.17 + top))
    return cut


def licon_5a_left(s, v):
    hvi(s)
    diffusion_contact(s, v, 0.08, 0.1, 0.08)


def licon_5a_bottom(s, v):
    hvi(s)
    diffusion_contact(s, 0.08, v, 0.08, 0.1)


def licon_5c_sideways(s, v):
    hvi(s)
    diffusion_contact(s, v, 0.07, v, 0.07)


def licon_5c_upright(s, v):
    hvi(s)
    diffusion_contact(s, 0.07, v, 0.07, v)


def licon_7_sideways(s, v):
    hvi(s)
    p_tap(s, 0, 0, sides=(v, 0.06))


def licon_7_upright(s, v):
    hvi(s)
    p_tap(s, 0, 0, sides=(0.06, v))


def licon_8(s, v):
    hvi(s)
    poly_contact(s, 0, 0, poly=(v, 0.1, 0.1, 0.1))


def licon_8a_sideways(s, v):
    hvi(s)
    poly_contact(s, 0, 0, poly=(v, 0.07))


def licon_8a_upright(s, v):
    hvi(s)
    poly_contact(s, 0, 0, poly=(0.07, v))


def licon_11(s, v, marker=False):
    hvi(s)
    nmos(s, right=round(v + 0.17 + 0.08, 3))
    licon(s, round(1.02 + v, 3), 0.335)
    if marker:
        s.box("areaid_sc", -0.5, -0.5, 2.0, 1.5)


def licon_14(s, v):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0))
    poly_contact(s, round(0.6 + v, 3), 0.4)


def licon_16_clean(s):
    hvi(s)
    p_tap(s, 0, 0)


def licon_16_broken(s):
    hvi(s)
    tap = s.box("tap", 0, 0, 0.45, 0.29)
    s.around("psdm", tap, 0.3)


def licon_17_clean(s):
    hvi(s)
    nmos(s)
    poly_contact(s, 0.685, 1.6)


def licon_17_broken(s):
    hvi(s)
    nmos(s)
    licon(s, 0.685, 0.335)


# implants

def licon_9(s, v):
    hvi(s)
    p_diffusion(s, (0, 0, 0.6, 1.0), psdm=0.175)
    poly_contact(s, round(0.6 + v, 3), 0.4)


def licon_13(s, v):
    # the li1 pads run upright so that they keep li.3 across the gap
    hvi(s)
    diffusion_contact(s, 0.1, 0.08, 0.06, 0.08, li=(0.015, 0.1))
    poly_contact(s, round(0.17 + v + 0.15, 3), 0, li=(0.015, 0.1))


def licon_15(s, v):
    hvi(s)
    cut = licon(s, 0, 0)
    s.around("poly", cut, 0.1)
    s.around("npc", cut, v, 0.15, 0.15, 0.15)


def licon_18_clean(s):
    hvi(s)
    poly_contact(s, 0, 0)


def licon_18_broken(s):
    hvi(s)
    s.box("npc", 0, 0, 0.5, 0.5)


def npc_1(s, v):
    hvi(s)
    poly_contact(s, 0, 0)
    s.box("npc", 0.32, -0.15, 0.92, round(-0.15 + v, 3))


def npc_2(s, v):
    hvi(s)
    poly_contact(s, 0, 0)
    poly_contact(s, round(0.17 + 0.3 + v, 3), 0)


def npc_4(s, v):
    hvi(s)
    nmos(s, top=2.0)
    poly_contact(s, 0.685, round(0.84 + v + 0.15, 3), poly=(0.165, 0.1))


def implant_width(layer):
    def draw(s, v):
        s.box(layer, 0, 0, v, 1.0)
    return draw


def implant_space(layer):
    def draw(s, v):
        s.box(layer, 0, 0, 0.6, 1.0)
        s.box(layer, 0.6 + v, 0, 1.2 + v, 1.0)
    return draw


def implant_area(layer):
    def draw(s, v):
        s.box(layer, 0, 0, 0.5, round(v / 0.5, 3))
    return draw


def p_diffusion_beside_nsdm(s, v):
    # the tap cell's case: nsdm abuts the psdm, so the two implants together
    # enclose the diffusion by far more than psdm alone
    hvi(s)
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.box("psdm", -v, -0.3, 0.9, 1.3)
    s.box("nsdm", -1.0, -0.3, -v, 1.3)
    s.around("nwell", diff, 1.5, 0.5)


def n_diffusion_beside_psdm(s, v):
    hvi(s)
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.box("nsdm", -v, -0.3, 0.9, 1.3)
    s.box("psdm", -1.0, -0.3, -v, 1.3)
    s.around("hvntm", diff, 0.4)


def p_tap_beside_nsdm(s, v):
    hvi(s)
    cut = licon(s, 0, 0)
    tap = s.around("tap", cut, 0.14, 0.06)
    s.box("psdm", round(tap[0] - v, 3), -0.3, 0.6, 0.5)
    s.box("nsdm", -1.0, -0.3, round(tap[0] - v, 3), 0.5)


def n_tap_beside_psdm(s, v):
    hvi(s)
    cut = licon(s, 0, 0)
    tap = s.around("tap", cut, 0.14, 0.06)
    s.box("nsdm", round(tap[0] - v, 3), -0.3, 0.6, 0.5)
    s.box("psdm", -1.0, -0.3, round(tap[0] - v, 3), 0.5)
    s.around("nwell", tap, 1.5, 0.5)


def bare_diffusion(s):
    hvi(s)
    s.box("diff", 0, 0, 0.6, 1.0)
    s.box("hvntm", -0.4, -0.4, 1.0, 1.4)


def bare_tap(s):
    hvi(s)
    cut = licon(s, 0, 0)
    s.around("tap", cut, 0.14, 0.06)


def n_psd_7(s, v):
    # P+ diffusion and N+ tap in one nwell outside HVI
    s.box("diff", 0, 0, 0.6, 1.0)
    tap_x = round(0.6 + v, 3)
    tap = s.box("tap", tap_x, 0.35, round(tap_x + 0.45, 3), 0.64)
    licon(s, round(tap_x + 0.14, 3), 0.41)
    middle = round(0.6 + round(v / 2 / 0.005) * 0.005, 3)
    s.box("psdm", -0.3, -0.3, middle, 1.3)
    s.box("nsdm", middle, -0.3, round(tap[2] + 0.3, 3), 1.3)
    s.box("nwell", -0.5, -0.5, round(tap[2] + 0.5, 3), 1.5)


# li1, mcon, met1 and via

def li_1(s, v):
    s.box("li1", 0, 0, v, 1.0)


def li_3(s, v):
    s.box("li1", 0, 0, 0.3, 1.0)
    s.box("li1", 0.3 + v, 0, 0.6 + v, 1.0)


def li_5_sideways(s, v):
    licon(s, 0, 0, li=(v, 0.015))


def li_5_upright(s, v):
    licon(s, 0, 0, li=(0.015, v))


def li_5_corner(s):
    # short on the left and at the bottom: neither pair of opposite sides holds
    cut = s.box("licon1", 0, 0, 0.17, 0.17)
    s.around("li1", cut, 0.095, 0.095, 0.1, 0.1)


def li_5_long_sides(s):
    cut = s.box("licon1", 0, 0, 0.17, 0.17)
    s.around("li1", cut, 0.1, 0.0, 0.1, 0.2)


def li_6(s, v):
    s.box("li1", 0, 0, 0.22, round(v / 0.22, 3))


def ct_1(s, v):
    mcon(s, 0, 0, size=v)


def ct_2(s, v):
    s.box("mcon", 0, 0, 0.17, 0.17)
    s.box("mcon", 0.17 + v, 0, 0.34 + v, 0.17)
    s.box("li1", -0.02, -0.06, 0.36 + v, 0.23)
    s.box("met1", -0.08, -0.05, 0.42 + v, 0.22)


def ct_4(s, v):
    mcon(s, 0, 0, li=(v, 0.06, 0.02, 0.06))


def m1_1(s, v):
    s.box("met1", 0, 0, v, 1.0)


def m1_2(s, v):
    s.box("met1", 0, 0, 0.3, 1.0)
    s.box("met1", 0.3 + v, 0, 0.6 + v, 1.0)


def m1_4(s, v):
    mcon(s, 0, 0, met1=(v, 0.08, 0.05, 0.08))


def m1_5_sideways(s, v):
    mcon(s, 0, 0, met1=(v, 0.05))


def m1_5_upright(s, v):
    mcon(s, 0, 0, met1=(0.05, v))


def m1_6(s, v):
    s.box("met1", 0, 0, 0.2, round(v / 0.2, 3))


def via_1a(s, v):
    via(s, 0, 0, size=v)


def via_2(s, v):
    s.box("via", 0, 0, 0.15, 0.15)
    s.box("via", 0.15 + v, 0, 0.3 + v, 0.15)
    s.box("met1", -0.105, -0.075, 0.405 + v, 0.225)


def via_4a(s, v):
    via(s, 0, 0, met1=(v, 0.105, 0.075, 0.105))


def via_5a_sideways(s, v):
    via(s, 0, 0, met1=(v, 0.075))


def via_5a_upright(s, v):
    via(s, 0, 0, met1=(0.075, v))


# wells

def nwell_1(s, v):
    hvi(s)
    s.box("nwell", 0, 0, v, 3.0)


def nwell_2a(s, v):
    s.box("nwell", 0, 0, 1.0, 3.0)
    s.box("nwell", 1.0 + v, 0, 2.0 + v, 3.0)


def hvnwell_8(s, v):
    hvi(s)
    s.box("nwell", -2.0, 0, -1.0, 3.0)
    s.box("nwell", -1.0 + v, 0, v, 3.0)


def difftap_8(s, v):
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.around("psdm", diff, 0.3)
    s.around("nwell", diff, v, 0.5, 0.5, 0.5)


def difftap_9(s, v):
    n_diffusion(s, (0, 0, 0.6, 1.0), hvntm=None)
    s.box("nwell", round(0.6 + v, 3), -0.5, round(1.6 + v, 3), 1.5)


def difftap_10(s, v):
    n_tap(s, 0, 0, nwell=(v, 0.5, 0.5, 0.5))


def difftap_11(s, v):
    tap = p_tap(s, 0, 0, psdm=0.175)
    s.box("nwell", round(tap[2] + v, 3), -1.0, round(tap[2] + v + 1.0, 3), 1.0)


def hvdifftap_17(s, v):
    hvi(s)
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.around("psdm", diff, 0.3)
    s.around("nwell", diff, v, 0.5, 0.5, 0.5)


def hvdifftap_18(s, v):
    # the N+ diffusion lies outside HVI, so that hvdifftap.24 does not apply
    n_diffusion(s, (-0.6, 0, 0, 1.0), hvntm=None)
    s.box("hvi", 0.24, -2.0, 3.0, 3.0)
    s.box("nwell", v, -1.0, round(v + 1.0, 3), 2.0)


def hvdifftap_19(s, v):
    hvi(s)
    n_tap(s, 0, 0, nwell=(v, 0.5, 0.5, 0.5))


def hvdifftap_20(s, v):
    hvi(s)
    tap = p_tap(s, 0, 0, psdm=0.175)
    s.box("nwell", round(tap[2] + v, 3), -1.0, round(tap[2] + v + 1.0, 3), 1.0)


def hvdifftap_24(s, v):
    hvi(s)
    n_diffusion(s, (0, 0, 0.6, 1.0), nsdm=0.175, hvntm=0.235)
    s.box("nwell", round(0.6 + v, 3), -1.0, round(1.6 + v, 3), 2.0)


def vhvi(s):
    s.box("vhvi", 0, 0, 1.0, 1.0)


def nothing(s):
    s.box("li1", 0, 0, 0.3, 1.0)


# hvi

def hvi_1(s, v):
    s.box("hvi", 0, 0, v, 2.0)


def hvi_2a(s, v):
    s.box("hvi", 0, 0, 1.0, 2.0)
    s.box("hvi", 1.0 + v, 0, 2.0 + v, 2.0)


def hvi_4(overlap):
    def draw(s):
        s.box("hvi", 0, 0, 2.0, 2.0)
        s.box("tunm", 1.5 if overlap else 3.0, 0, 4.0, 2.0)
    return draw


def hvi_5(s, v):
    s.box("hvi", 0, 0, 1.0, 2.0)
    s.box("nwell", 1.0 + v, 0, 2.0 + v, 2.0)


def hvnwell_9(inside):
    def draw(s):
        s.box("hvi", 0, 0, 2.0, 2.0)
        s.box("nwell", 0.5, 0.5, 1.5 if inside else 2.5, 1.5)
    return draw


def hvdifftap_21_broken(s):
    s.box("hvi", -4, -4, 0.4, 4)
    n_diffusion(s, (0, 0, 0.6, 1.0))


def hvdifftap_22(s, v):
    diff = n_diffusion(s, (0, 0, 0.6, 1.0), nsdm=0.3, hvntm=0.4)
    s.around("hvi", diff, v, 0.5, 0.5, 0.5)


def hvdifftap_23(s, v):
    n_diffusion(s, (0, 0, 0.6, 1.0), hvntm=None)
    s.box("hvi", round(0.6 + v, 3), -1.0, round(1.6 + v, 3), 2.0)


def hvpoly_14(inside):
    def draw(s):
        s.box("hvi", 0, 0, 2.0, 2.0)
        s.box("poly", 0.5, 0.5, 0.8, 1.5 if inside else 2.5)
    return draw


# hvntm

def hvntm_1(s, v):
    hvi(s)
    s.box("hvntm", 0, 0, v, 2.0)


def hvntm_2(s, v):
    hvi(s)
    s.box("hvntm", 0, 0, 1.0, 2.0)
    s.box("hvntm", 1.0 + v, 0, 2.0 + v, 2.0)


def hvntm_3_left(s, v):
    hvi(s)
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.around("nsdm", diff, 0.3)
    s.around("hvntm", diff, v, 0.3, 0.3, 0.3)


def hvntm_3_top(s, v):
    hvi(s)
    diff = s.box("diff", 0, 0, 0.6, 1.0)
    s.around("nsdm", diff, 0.3)
    s.around("hvntm", diff, 0.3, 0.3, 0.3, v)


def hvntm_4(s, v):
    n_diffusion(s, (0, 0, 0.6, 1.0), hvntm=None)
    s.box("hvntm", round(0.6 + v, 3), -0.5, round(1.6 + v, 3), 1.5)


def hvntm_5(s, v):
    hvi(s)
    diff = p_diffusion(s, (0, 0, 0.6, 1.0))
    s.box("hvntm", round(diff[2] + v, 3), -0.5, round(diff[2] + v + 1.0, 3), 1.5)


def hvntm_6a(s, v):
    hvi(s)
    tap = p_tap(s, 0, 0)
    s.box("hvntm", round(tap[2] + v, 3), -0.5, round(tap[2] + v + 1.0, 3), 1.0)


def hvntm_9(overlap):
    def draw(s):
        hvi(s)
        s.box("hvntm", 0, 0, 1.0, 1.0)
        s.box("areaid_ce", 0.5 if overlap else 2.0, 0, 3.0, 1.0)
    return draw


CASES = [
    *pair("difftap.1", "diffusion outside HVI", difftap_1),
    *pair("difftap.2", "gate width", difftap_2),
    *pair("difftap.3", "tap to tap", difftap_3),
    *pair("hvdifftap.14", "diffusion", hvdifftap_14),
    *condition("hvdifftap.14a", "diffusion resistor marker", plain_n_diffusion, marked("diff_rs")),
    *pair("hvdifftap.15a", "diffusion to diffusion", hvdifftap_15a),
    *pair("hvdifftap.15b", "N+ diffusion to P+ tap", hvdifftap_15b, ["hvntm.6a"], ["hvntm.6a"]),
    *condition("hvdifftap.16", "tap butting diffusion", hvdifftap_16_clean, hvdifftap_16_butted,
               ["difftap.3", "hvdifftap.15b", "n/psd.5a", "n/psd.5b", "n/psd.7", "hvntm.3", "hvntm.6a"]),
    *pair("hvdifftap.25", "across a P+ tap", hvdifftap_25, ["hvntm.6a"], ["hvntm.6a"]),
    *pair("nsd.10b", "tap area", nsd_10b, ["licon.16"], ["licon.16"], values=(0.070125, 0.068850)),
    *pair("poly.1a", "poly width", poly_1a),
    *pair("poly.2", "poly spacing", poly_2),
    *pair("poly.4", "poly to diffusion", poly_4),
    *condition("poly.4", "poly touching diffusion", lambda s: poly_4(s, drawn("poly.4")), poly_4_touching),
    *pair("poly.5", "poly to tap", poly_5),
    *pair("poly.6", "gate to tap through the drain", poly_6,
          ["difftap.3", "n/psd.5a", "n/psd.5b", "n/psd.7"], ["difftap.3", "n/psd.5a", "n/psd.5b", "n/psd.7"]),
    *pair("poly.7", "source side", poly_7_left),
    *pair("poly.7", "drain side", poly_7_right),
    *pair("poly.8", "lower end cap", poly_8_bottom),
    *pair("poly.8", "upper end cap", poly_8_top),
    *condition("poly.9", "poly resistor marker", plain_n_diffusion, marked("rpm")),
    *condition("poly.10", "poly over a diffusion corner", poly_10_clean, poly_10_broken),
    *pair("hvpoly.13", "gate length", hvpoly_13),
    *pair("licon.1", "under size", licon_1),
    *pair("licon.1", "over size", licon_1, values=(0.17, 0.175)),
    *pair("licon.2", "licon spacing", licon_2),
    *pair("licon.5a", "left side", licon_5a_left),
    *pair("licon.5a", "lower side", licon_5a_bottom),
    *pair("licon.5c", "left and right", licon_5c_sideways),
    *pair("licon.5c", "top and bottom", licon_5c_upright),
    *pair("licon.7", "left and right", licon_7_sideways),
    *pair("licon.7", "top and bottom", licon_7_upright),
    *pair("licon.8", "left side", licon_8),
    *pair("licon.8a", "left and right", licon_8a_sideways),
    *pair("licon.8a", "top and bottom", licon_8a_upright),
    *pair("licon.11", "licon to gate", licon_11),
    *pair("licon.11a", "licon to gate in areaid.sc", lambda s, v: licon_11(s, v, marker=True)),
    *pair("licon.14", "poly licon to diffusion", licon_14),
    *condition("licon.16", "tap without licon", licon_16_clean, licon_16_broken),
    *condition("licon.17", "licon over a gate", licon_17_clean, licon_17_broken,
               ["licon.11", "licon.14", "licon.15"]),
    *pair("licon.9", "poly licon to P+ diffusion", licon_9),
    *pair("licon.13", "npc to diffusion licon", licon_13),
    *pair("licon.15", "npc around poly licon", licon_15),
    *condition("licon.18", "npc without poly licon", licon_18_clean, licon_18_broken),
    *pair("npc.1", "npc arm", npc_1),
    *pair("npc.2", "npc spacing", npc_2),
    *pair("npc.4", "npc to gate", npc_4),
    *pair("n/psd.1", "nsdm", implant_width("nsdm")),
    *pair("n/psd.1", "psdm", implant_width("psdm")),
    *pair("n/psd.2", "nsdm", implant_space("nsdm")),
    *pair("n/psd.2", "psdm", implant_space("psdm")),
    *pair("n/psd.5a", "P+ diffusion beside nsdm", p_diffusion_beside_nsdm),
    *pair("n/psd.5a", "N+ diffusion beside psdm", n_diffusion_beside_psdm),
    *condition("n/psd.5a", "diffusion under no implant", plain_n_diffusion, bare_diffusion),
    *pair("n/psd.5b", "P+ tap beside nsdm", p_tap_beside_nsdm),
    *pair("n/psd.5b", "N+ tap beside psdm", n_tap_beside_psdm),
    *condition("n/psd.5b", "tap under no implant", licon_16_clean, bare_tap),
    *pair("n/psd.7", "P+ diffusion to N+ tap", n_psd_7,
          ["difftap.3", "n/psd.5a", "n/psd.5b"], ["difftap.3", "n/psd.5a", "n/psd.5b"]),
    *pair("n/psd.10a", "nsdm area", implant_area("nsdm"), values=(0.265, 0.2625)),
    *pair("n/psd.10b", "psdm area", implant_area("psdm"), values=(0.265, 0.2625)),
    *pair("li.1", "li1 width", li_1),
    *pair("li.3", "li1 spacing", li_3),
    *pair("li.5", "left and right", li_5_sideways),
    *pair("li.5", "top and bottom", li_5_upright),
    *condition("li.5", "one short side in each direction", li_5_long_sides, li_5_corner),
    *pair("li.6", "li1 area", li_6, values=(0.0561, 0.055)),
    *pair("ct.1", "under size", ct_1),
    *pair("ct.1", "over size", ct_1, values=(0.17, 0.175)),
    *pair("ct.2", "mcon spacing", ct_2),
    *pair("ct.4", "left side", ct_4),
    *pair("m1.1", "met1 width", m1_1),
    *pair("m1.2", "met1 spacing", m1_2),
    *pair("m1.4", "left side", m1_4),
    *pair("m1.5", "left and right", m1_5_sideways),
    *pair("m1.5", "top and bottom", m1_5_upright),
    *pair("m1.6", "met1 area", m1_6, values=(0.083, 0.082)),
    *pair("via.1a", "under size", via_1a),
    *pair("via.1a", "over size", via_1a, values=(0.15, 0.155)),
    *pair("via.2", "via spacing", via_2),
    *pair("via.4a", "left side", via_4a),
    *pair("via.5a", "left and right", via_5a_sideways),
    *pair("via.5a", "top and bottom", via_5a_upright),
    *pair("nwell.1", "nwell width", nwell_1),
    *pair("nwell.2a", "nwell spacing outside HVI", nwell_2a),
    *pair("hvnwell.8", "two nwells inside HVI", hvnwell_8),
    *pair("difftap.8", "P+ diffusion outside HVI", difftap_8),
    *pair("difftap.9", "N+ diffusion outside HVI", difftap_9),
    *pair("difftap.10", "N+ tap outside HVI", difftap_10),
    *pair("difftap.11", "P+ tap outside HVI", difftap_11),
    *pair("hvdifftap.17", "P+ diffusion", hvdifftap_17),
    *pair("hvdifftap.18", "nwell to N+ diffusion outside HVI", hvdifftap_18),
    *pair("hvdifftap.19", "N+ tap", hvdifftap_19),
    *pair("hvdifftap.20", "P+ tap", hvdifftap_20),
    *pair("hvdifftap.24", "N+ diffusion to nwell", hvdifftap_24, [], ["hvdifftap.18"]),
    *condition("hv.*", "VHVI drawn", nothing, vhvi),
    *pair("hvi.1", "HVI width", hvi_1),
    *pair("hvi.2a", "HVI spacing", hvi_2a),
    *condition("hvi.4", "HVI over tunm", hvi_4(False), hvi_4(True)),
    *pair("hvi.5", "HVI to nwell outside HVI", hvi_5),
    *condition("hvnwell.9", "nwell out of HVI", hvnwell_9(True), hvnwell_9(False)),
    *condition("hvdifftap.21", "diffusion across the HVI edge", plain_n_diffusion, hvdifftap_21_broken,
               ["hvdifftap.22", "hvntm.4"]),
    *pair("hvdifftap.22", "HVI around diffusion", hvdifftap_22),
    *pair("hvdifftap.23", "HVI to diffusion outside it", hvdifftap_23),
    *condition("hvpoly.14", "poly across the HVI edge", hvpoly_14(True), hvpoly_14(False)),
    *pair("hvntm.1", "HVNTM width", hvntm_1),
    *pair("hvntm.2", "HVNTM spacing", hvntm_2),
    *pair("hvntm.3", "left side", hvntm_3_left),
    *pair("hvntm.3", "upper side", hvntm_3_top),
    *pair("hvntm.4", "N+ diffusion outside HVI", hvntm_4),
    *pair("hvntm.5", "P+ diffusion inside HVI", hvntm_5),
    *pair("hvntm.6a", "P+ tap inside HVI", hvntm_6a),
    *condition("hvntm.9", "HVNTM over areaid.ce", hvntm_9(False), hvntm_9(True)),
]


def place(index):
    return (index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH


def build(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("margin_cases")
    for index, case in enumerate(CASES):
        cell = layout.create_cell(f"case_{index}")
        case.draw(Sketch(layout, cell))
        x, y = place(index)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    layout.write(str(path))


def owner(violation):
    """The case whose window holds a marker, from its cell and place."""
    x, y = violation.x, violation.y
    if violation.cell.startswith("case_"):
        dx, dy = place(int(violation.cell.removeprefix("case_")))
        x, y = x + dx, y + dy
    column, row = round(x / PITCH), round(y / PITCH)
    index = row * COLUMNS + column
    if not (0 <= column < COLUMNS and 0 <= index < len(CASES)):
        raise AssertionError(f"{violation} lies in no case")
    return index


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("margins") / "margins.drc"
    path.write_text(margins.deck(rules.load()))
    return path


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    build(folder / "cases.gds")
    return folder


@pytest.fixture(scope="module")
def found(deck, cases):
    markers = {index: Counter() for index in range(len(CASES))}
    for violation in run(deck, cases / "cases.gds", cases / "cases.lyrdb"):
        markers[owner(violation)][violation.rule] += 1
    return markers


@pytest.mark.parametrize("index", range(len(CASES)), ids=[case.id() for case in CASES])
def test_case_fails_with_its_own_rule_only(found, index):
    case = CASES[index]
    assert set(found[index]) == case.rules(), sorted(found[index])


def test_report_has_a_category_for_every_checked_rule(found, cases):
    database = rdb.ReportDatabase("")
    database.load(str(cases / "cases.lyrdb"))
    assert sorted(category.name() for category in database.each_category()) == sorted(margins.CHECKS)


def test_every_checked_rule_has_a_failing_case():
    covered = set()
    for case in CASES:
        if not case.passes:
            covered |= case.rules() - set(case.also)
    assert set(margins.CHECKS) - covered == set()


# the deck cannot run

def test_missing_layout_fails(deck, tmp_path):
    with pytest.raises(DeckError):
        run(deck, tmp_path / "absent.gds", tmp_path / "absent.lyrdb")


def test_unreadable_layout_fails(deck, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(DeckError):
        run(deck, tmp_path / "garbled.gds", tmp_path / "garbled.lyrdb")


# the deck itself, without the runner's own checks of the layout
@pytest.mark.parametrize("given, expected", [(None, "no input layout"), (b"\x00\x06\x00\x02garbled", "ERROR")],
                         ids=["no input", "unreadable layout"])
def test_deck_alone_fails(deck, tmp_path, given, expected):
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"report={tmp_path / 'report.lyrdb'}"]
    if given is not None:
        (tmp_path / "garbled.gds").write_bytes(given)
        command += ["-rd", f"input={tmp_path / 'garbled.gds'}"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert expected in done.stdout + done.stderr
    assert not (tmp_path / "report.lyrdb").exists()


# the generator

def edited(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the rule table"
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new))
    return rules.load(path)


def entry(text, name):
    start = text.index(f'[[rule]]\nname = "{name}"')
    end = text.find("[[rule]]", start + 1)
    return text[start:end if end > 0 else len(text)]


def test_project_table_is_accounted_for():
    margins.account(rules.load())
    assert set(margins.CHECKS).isdisjoint(margins.NOT_CHECKED)


def test_deck_names_its_generator_and_takes_values_from_the_table(tmp_path):
    text = TABLE.read_text()
    old = entry(text, "hvntm.3")
    new = old.replace("full_deck = 0.185\nkit = 0.185", "full_deck = 0.2\nkit = 0.2").replace("drawn = 0.235", "drawn = 0.25")
    table = edited(tmp_path, old, new)
    deck_text = margins.deck(table)
    assert deck_text.splitlines()[0].startswith("# Generated by etchloop.margins from etchloop/rules.toml")
    lines = [line for line in deck_text.splitlines() if '.output("hvntm.3"' in line]
    assert lines and all("drawn 0.25 um, kit 0.2 um" in line for line in lines)
    assert "hvntm.enclosing(hv_n_diff, 0.25, euclidian)" in lines[0]


def test_unknown_rule_is_refused(tmp_path):
    old = entry(TABLE.read_text(), "li.6")
    new = old + old.replace('name = "li.6"', 'name = "li.99"')
    with pytest.raises(margins.MarginError, match=r"neither checked nor listed as not checked: li\.99"):
        margins.deck(edited(tmp_path, old, new))


@pytest.mark.parametrize("name", ["hvntm.3", "LU.2"])
def test_missing_coded_or_listed_rule_is_refused(tmp_path, name):
    old = entry(TABLE.read_text(), name)
    with pytest.raises(margins.MarginError, match=rf"not in the rule table: {name.replace('.', '[.]')}"):
        margins.deck(edited(tmp_path, old, ""))


def test_command_fails_on_a_table_it_cannot_account_for(tmp_path, capsys):
    old = entry(TABLE.read_text(), "poly.10")
    edited(tmp_path, old, "")
    assert margins.main([str(tmp_path / "out.drc"), "--rules", str(tmp_path / "rules.toml")]) == 1
    assert "not in the rule table: poly.10" in capsys.readouterr().err
    assert not (tmp_path / "out.drc").exists()


@pytest.mark.parametrize("content, expected", [(None, "cannot read rule table"), ("[[rule]\nname = ", "is not valid TOML")])
def test_command_fails_on_a_missing_or_garbled_table(tmp_path, capsys, content, expected):
    if content is not None:
        (tmp_path / "rules.toml").write_text(content)
    assert margins.main([str(tmp_path / "out.drc"), "--rules", str(tmp_path / "rules.toml")]) == 1
    assert expected in capsys.readouterr().err
    assert not (tmp_path / "out.drc").exists()


def test_command_writes_the_deck(tmp_path):
    assert margins.main([str(tmp_path / "drc" / "margins.drc")]) == 0
    assert (tmp_path / "drc" / "margins.drc").read_text() == margins.deck(rules.load())
