import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from etchloop import rules
from etchloop.layers import LAYERS


class MarginError(ValueError):
    pass


# layers the deck reads although etchloop never draws them: the rules that
# name them report any shape found there
FOREIGN_LAYERS = {
    "via": (68, 44),
    "vhvi": (74, 21),
    "tunm": (80, 20),
    "areaid_ce": (81, 2),
    "areaid_sc": (81, 4),
    "diff_rs": (65, 13),
    "poly_rs": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
}

DRAWN_LAYERS = {
    "diff": "diff", "tap": "tap", "poly": "poly", "licon": "licon1", "li1": "li1",
    "mcon": "mcon", "met1": "met1", "nwell": "nwell", "nsdm": "nsdm", "psdm": "psdm",
    "npc": "npc", "hvi": "hvi", "hvntm": "hvntm",
}

# Diffusion takes its type from the implant over it; N+ diffusion in HV
# rules is also outside nwell.  Gate edges split into the source and drain
# edges, where poly crosses the diffusion, and the end edges, which lie on
# the diffusion's own boundary.
DERIVED = (
    ("difftap", "diff + tap"),
    ("gate", "diff & poly"),
    ("n_diff", "diff & nsdm"),
    ("p_diff", "diff & psdm"),
    ("n_tap", "tap & nsdm"),
    ("p_tap", "tap & psdm"),
    ("hv_n_diff", "(diff & nsdm & hvi).not(nwell)"),
    ("hv_nwell", "nwell & hvi"),
    ("lv_nwell", "nwell.not_interacting(hvi)"),
    ("diff_licon", "licon.overlapping(diff)"),
    ("tap_licon", "licon.overlapping(tap)"),
    ("difftap_licon", "licon.overlapping(difftap)"),
    ("poly_licon", "licon.overlapping(poly)"),
    ("gate_sd", "gate.edges.and(poly.edges).not(diff.edges)"),
    ("gate_ends", "gate.edges.and(diff.edges)"),
)


@dataclass(frozen=True)
class Check:
    """The DSL expressions of one rule, each with {v} for the drawn value."""
    selection: str
    expressions: tuple[str, ...]


def term(layer):
    return layer if re.fullmatch(r"[\w.()]+", layer) else f"({layer})"


def width(layer, selection=None):
    return Check(selection or layer, (f"{term(layer)}.width({{v}}, euclidian)",))


def space(layer, selection=None):
    return Check(selection or layer, (f"{term(layer)}.space({{v}}, euclidian)",))


def separation(first, second, selection=None):
    # an overlap is a spacing below any value, and separation skips it
    return Check(selection or f"{first} to {second}",
                 (f"{term(first)}.separation({second}, {{v}}, euclidian)", f"{term(first)}.and({second})"))


def enclosure(outer, inner, selection=None):
    # enclosing() measures only what lies inside the outer layer
    return Check(selection or f"{outer} around {inner}",
                 (f"{term(outer)}.enclosing({inner}, {{v}}, euclidian)", f"{term(inner)}.not({outer})"))


def one_side(outer, cut, selection=None):
    # A cut passes when both its left and right edges, or both its top and
    # bottom edges, have the enclosure.  It fails when a short edge is found
    # in each direction.
    short = f"{term(outer)}.enclosing({cut}, {{v}}, projection).second_edges"
    return Check(selection or f"{outer} around {cut}, on one of two sides",
                 (f"{term(cut)}.interacting({short}.with_angle(0)).interacting({short}.with_angle(90))",
                  f"{term(cut)}.not({outer})"))


def area(layer, selection=None):
    return Check(selection or layer, (f"{term(layer)}.with_area(nil, {{v}})",))


def exact(layer, selection=None):
    return Check(selection or layer, (f"{term(layer)}.non_squares", f"{term(layer)}.edges.without_length({{v}})"))


def condition(selection, *expressions):
    return Check(selection, expressions)


VHVI = condition("any VHVI (74/21) shape: the rule applies only under VHVI, which etchloop never draws", "vhvi")

CHECKS = {
    # diffusion
    "difftap.1": Check("tap anywhere; diffusion outside HVI, where hvdifftap.14 does not bind",
                       ("tap.width({v}, euclidian)", "diff.not(hvi).width({v}, euclidian)")),
    "difftap.2": Check("length of each gate's source and drain edges (W)", ("gate_sd.with_length(nil, {v})",)),
    "difftap.3": Check("tap to tap, diffusion to tap (an overlap counts), diffusion outside HVI to diffusion",
                       ("tap.space({v}, euclidian)", "diff.separation(tap, {v}, euclidian)", "diff.and(tap)",
                        "diff.not(hvi).space({v}, euclidian)")),
    "hvdifftap.14": width("diff & hvi", "diffusion inside HVI"),
    "hvdifftap.14a": condition("any diffusion resistor marker (65/13): etchloop draws no resistor", "diff_rs"),
    "hvdifftap.15a": space("diff & hvi", "diffusion inside HVI"),
    "hvdifftap.15b": separation("hv_n_diff", "p_tap", "HV N+ diffusion to P+ tap"),
    "hvdifftap.16": condition("every tap edge on a diffusion edge: etchloop butts no tap, so the butting rules are not measured",
                              "tap.edges.and(diff.edges)"),
    "hvdifftap.25": condition("HV N+ diffusion to HV N+ diffusion where the gap holds a P+ tap",
                              "hv_n_diff.space({v}, euclidian).polygons.and(p_tap)"),
    "nsd.10b": area("tap"),
    "hv.diff.1": VHVI,
    # poly
    "poly.1a": width("poly"),
    "poly.2": space("poly"),
    # the poly beside a gate touches the diffusion along the gate's edges,
    # so touching edges are left to the second expression, which drops the
    # gate's own
    "poly.4": Check("poly outside diffusion to diffusion; poly touching diffusion away from a gate",
                    ("poly.not(diff).separation(diff, {v}, euclidian, without_touching_edges)",
                     "poly.not(diff).edges.and(diff.edges).not(gate.edges)")),
    "poly.5": separation("poly", "tap", "poly to tap (poly over tap counts)"),
    "poly.6": Check("gate to tap, in projection, where the gap runs through diffusion",
                    ("gate.separation(tap, {v}, projection).polygons.and(diff)",)),
    "poly.7": Check("diffusion beyond each source and drain edge of a gate",
                    ("gate_sd.extended_out({v}).not(diff)",)),
    "poly.8": Check("poly beyond each end edge of a gate", ("gate_ends.extended_out({v}).not(poly)",)),
    "poly.9": condition("any poly resistor marker (66/13, 86/20, 79/20): etchloop draws no resistor",
                        "poly_rs", "rpm", "urpm"),
    "poly.10": condition("poly over a diffusion corner", "diff.corners(as_boxes).and(poly)"),
    "hvpoly.13": Check("distance between the source and drain edges of a gate inside HVI, in projection (L)",
                       ("gate_sd.and(hvi).width({v}, projection)",)),
    "hv.poly.2": VHVI,
    # licon
    "licon.1": exact("licon"),
    "licon.2": space("licon"),
    "licon.5a": enclosure("diff", "diff_licon", "diffusion around a licon on diffusion"),
    "licon.5c": one_side("diff", "diff_licon", "diffusion around a licon on diffusion, on one of two opposite sides"),
    "licon.7": one_side("tap", "tap_licon", "tap around a licon on tap, on one of two opposite sides"),
    "licon.8": enclosure("poly", "poly_licon", "poly around a licon on poly"),
    "licon.8a": one_side("poly", "poly_licon", "poly around a licon on poly, on one of two opposite sides"),
    "licon.11": separation("difftap_licon", "gate.not(areaid_sc)", "licon on diffusion or tap to a gate outside areaid.sc"),
    "licon.11a": separation("difftap_licon", "gate & areaid_sc", "licon on diffusion or tap to a gate inside areaid.sc (81/4)"),
    "licon.14": separation("poly_licon", "difftap", "licon on poly to diffusion or tap"),
    "licon.16": condition("a tap that no licon overlaps", "tap.not_overlapping(licon)"),
    "licon.17": condition("a licon that overlaps poly and diffusion or tap", "licon.overlapping(poly).overlapping(difftap)"),
    # implants
    "licon.9": separation("poly_licon", "p_diff", "licon on poly to P+ diffusion"),
    "licon.13": separation("npc", "difftap_licon", "npc to licon on diffusion or tap"),
    "licon.15": enclosure("npc", "poly_licon", "npc around a licon on poly"),
    "licon.18": condition("an npc shape that overlaps no licon on poly", "npc.not_overlapping(poly_licon)"),
    "npc.1": width("npc"),
    "npc.2": space("npc"),
    "npc.4": separation("npc", "gate"),
    "n/psd.1": Check("nsdm and psdm each", ("nsdm.width({v}, euclidian)", "psdm.width({v}, euclidian)")),
    "n/psd.2": Check("nsdm and psdm each", ("nsdm.space({v}, euclidian)", "psdm.space({v}, euclidian)")),
    "n/psd.5a": Check("psdm around diffusion that psdm overlaps, nsdm around diffusion that nsdm overlaps, "
                      "each apart from the other implant; diffusion under neither",
                      ("psdm.enclosing(diff.overlapping(psdm), {v}, euclidian)", "diff.overlapping(psdm).not(psdm)",
                       "nsdm.enclosing(diff.overlapping(nsdm), {v}, euclidian)", "diff.overlapping(nsdm).not(nsdm)",
                       "diff.not_overlapping(nsdm + psdm)")),
    "n/psd.5b": Check("psdm around tap that psdm overlaps, nsdm around tap that nsdm overlaps, "
                      "each apart from the other implant; tap under neither",
                      ("psdm.enclosing(tap.overlapping(psdm), {v}, euclidian)", "tap.overlapping(psdm).not(psdm)",
                       "nsdm.enclosing(tap.overlapping(nsdm), {v}, euclidian)", "tap.overlapping(nsdm).not(nsdm)",
                       "tap.not_overlapping(nsdm + psdm)")),
    "n/psd.7": separation("difftap & nsdm", "difftap & psdm", "diffusion or tap in nsdm to diffusion or tap in psdm"),
    "n/psd.10a": area("nsdm"),
    "n/psd.10b": area("psdm"),
    # li1
    "li.1": width("li1"),
    "li.3": space("li1"),
    "li.5": one_side("li1", "licon", "li1 around every licon, on one of two opposite sides"),
    "li.6": area("li1"),
    # mcon
    "ct.1": exact("mcon"),
    "ct.2": space("mcon"),
    "ct.4": enclosure("li1", "mcon"),
    # met1 and via
    "m1.1": width("met1"),
    "m1.2": space("met1"),
    "m1.4": enclosure("met1", "mcon"),
    "m1.5": one_side("met1", "mcon", "met1 around mcon, on one of two opposite sides"),
    "m1.6": area("met1"),
    "via.1a": exact("via"),
    "via.2": space("via"),
    "via.4a": enclosure("met1", "via"),
    "via.5a": one_side("met1", "via", "met1 around via, on one of two opposite sides"),
    # wells
    "nwell.1": width("nwell"),
    "nwell.2a": space("nwell"),
    "difftap.8": enclosure("nwell", "p_diff.not(hvi)", "nwell around P+ diffusion outside HVI"),
    "difftap.9": separation("n_diff.not(hvi)", "nwell", "N+ diffusion outside HVI to nwell"),
    "difftap.10": enclosure("nwell", "n_tap.not(hvi)", "nwell around N+ tap outside HVI"),
    "difftap.11": separation("p_tap.not(hvi)", "nwell", "P+ tap outside HVI to nwell"),
    "hvdifftap.17": enclosure("nwell", "p_diff & hvi", "nwell around P+ diffusion inside HVI"),
    "hvdifftap.18": separation("hv_nwell", "n_diff", "nwell inside HVI to N+ diffusion"),
    "hvdifftap.19": enclosure("nwell", "n_tap & hvi", "nwell around N+ tap inside HVI"),
    "hvdifftap.20": separation("hv_nwell", "p_tap", "nwell inside HVI to P+ tap"),
    "hvdifftap.24": separation("n_diff & hvi", "nwell", "N+ diffusion inside HVI to nwell"),
    "hvnwell.8": Check("an nwell that touches HVI to another nwell",
                       ("nwell.interacting(hvi).isolated({v}, euclidian)",
                        "nwell.interacting(hvi).separation(lv_nwell, {v}, euclidian)")),
    "hv.nwell.1": VHVI,
    "hv.diff.2": VHVI,
    "hv.diff.3a": VHVI,
    "hv.poly.3": VHVI,
    "hv.poly.4": VHVI,
    # hvi
    "hvi.1": width("hvi"),
    "hvi.2a": space("hvi"),
    "hvi.4": condition("HVI over tunm (80/20)", "hvi.and(tunm)"),
    "hvi.5": separation("hvi", "lv_nwell", "HVI to an nwell that does not touch HVI"),
    "hvnwell.9": condition("the part outside HVI of an nwell that touches HVI", "nwell.interacting(hvi).not(hvi)"),
    "hvdifftap.21": condition("the HVI edge inside diffusion or tap", "hvi.and(difftap).edges.not(difftap.edges)"),
    "hvdifftap.22": enclosure("hvi", "difftap.overlapping(hvi)", "HVI around diffusion or tap that HVI overlaps"),
    "hvdifftap.23": separation("hvi", "difftap.not_interacting(hvi)", "HVI to diffusion or tap clear of HVI"),
    "hvpoly.14": condition("the HVI edge inside poly", "hvi.and(poly).edges.not(poly.edges)"),
    # hvntm
    "hvntm.1": width("hvntm"),
    "hvntm.2": space("hvntm"),
    "hvntm.3": enclosure("hvntm", "hv_n_diff", "HVNTM around HV N+ diffusion (in nsdm and HVI, outside nwell)"),
    "hvntm.4": separation("hvntm", "n_diff.not(hvi)", "HVNTM to N+ diffusion outside HVI"),
    "hvntm.5": separation("hvntm", "p_diff", "HVNTM to P+ diffusion, inside HVI too"),
    "hvntm.6a": separation("hvntm", "p_tap", "HVNTM to P+ tap, inside HVI too"),
    "hvntm.9": condition("HVNTM over areaid.ce (81/2)", "hvntm.and(areaid_ce)"),
}

NOT_CHECKED = {
    "licon.10": "etchloop draws no varactor; its channel is poly over tap, which poly.5 reports",
    "licon.11c": "applies only inside a few named cells of the kit, which etchloop does not use",
    "LU.2": "a largest distance to a tap across a placed block, the block's tap check",
    "LU.3": "a largest distance to a tap across a placed block, the block's tap check",
}


def account(table):
    """Every rule of the table checked or listed as not checked, and nothing else."""
    names = set(table.names())
    checked, listed = set(CHECKS), set(NOT_CHECKED)
    problems = []
    if checked & listed:
        problems.append(f"both checked and listed as not checked: {', '.join(sorted(checked & listed))}")
    if names - checked - listed:
        problems.append(f"neither checked nor listed as not checked: {', '.join(sorted(names - checked - listed))}")
    if (checked | listed) - names:
        problems.append(f"not in the rule table: {', '.join(sorted((checked | listed) - names))}")
    if problems:
        raise MarginError(f"margin deck against {table.path}: " + "; ".join(problems))


def number(value):
    return format(Decimal(str(value)).normalize(), "f")


def describe(rule):
    what = rule.what.split(" (")[0].split("; ")[0]
    unit = "um2" if rule.kind == "area" else "um"
    if rule.kind == "condition":
        return f"{rule.name} : {what}"
    return f"{rule.name} : {what} : drawn {number(rule.drawn)} {unit}, kit {number(rule.kit)} {unit}"


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def deck(table, source="etchloop/rules.toml"):
    account(table)
    lines = [
        f"# Generated by etchloop.margins from {source}; edit the rule table or the generator, not this file.",
        "",
        '$input or raise("no input layout: give -rd input=GDS")',
        '$report or raise("no report file: give -rd report=REPORT")',
        "source(File.expand_path($input))",
        'report("etchloop margin deck, drawn values of the rule table", File.expand_path($report))',
        "deep",
        "threads(1)",
        "",
    ]
    lines += [f"{name} = polygons({layer}, {datatype})" for name, (layer, datatype) in
              [(name, LAYERS[key]) for name, key in DRAWN_LAYERS.items()] + list(FOREIGN_LAYERS.items())]
    lines.append("")
    lines += [f"{name} = {expression}" for name, expression in DERIVED]
    for rule in table.table():
        if rule.name not in CHECKS:
            continue
        lines += ["", f"# {rule.name}: {CHECKS[rule.name].selection}"]
        for expression in CHECKS[rule.name].expressions:
            text = expression.format(v=number(rule.drawn))
            lines.append(f"({text}).output({quoted(rule.name)}, {quoted(describe(rule))})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etchloop.margins")
    parser.add_argument("out")
    parser.add_argument("--rules", default=None, help="another rule table, checked as etchloop.rules loads it")
    args = parser.parse_args(argv)
    try:
        table = rules.load(args.rules) if args.rules else rules.load()
        text = deck(table, args.rules or "etchloop/rules.toml")
    except (rules.RulesError, MarginError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {len(CHECKS)} rules checked, {len(NOT_CHECKED)} listed as not checked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
