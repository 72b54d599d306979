"""Tests of etchloop.rules, the reader of etchloop/rules.toml."""

import os
import re
from pathlib import Path

import pytest

from etchloop import rules

ROOT = Path(__file__).resolve().parents[1]

HEADER = """\
grid = 0.005

[margins]
diffusion = 0.02
poly = 0.02
licon = 0.02
li1 = 0.02
mcon = 0.02
met1 = 0.02
wells = 0.05
implants = 0.05
hvi = 0.05
hvntm = 0.05
latchup = -3.0
"""

HVDIFFTAP_18 = """
[[rule]]
name = "hvdifftap.18"
what = "HV N+ diffusion to nwell spacing"
group = "wells"
kind = "spacing"
magic = 0.34
full_deck = 0.43
kit = {kit}
margin = {margin}
drawn = {drawn}
"""


def write(tmp_path, text, name="rules.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def small(tmp_path, kit=0.43, margin=0.05, drawn=0.48):
    return write(tmp_path, HEADER + HVDIFFTAP_18.format(kit=kit, margin=margin, drawn=drawn))


# The project's own table.

def test_real_value():
    assert rules.kit("hvdifftap.18") == 0.43
    assert rules.margin("hvdifftap.18") == 0.05
    assert rules.drawn("hvdifftap.18") == 0.48
    rule = rules.rule("hvdifftap.18")
    assert rule.magic == 0.34 and rule.full_deck == 0.43 and rule.signoff_deck is None
    assert rule.kit_from() == ("full_deck",)


def test_unknown_name_raises_key_error_with_the_name():
    with pytest.raises(KeyError, match="hvdifftap.99"):
        rules.kit("hvdifftap.99")
    with pytest.raises(KeyError, match="no.such.rule"):
        rules.drawn("no.such.rule")


def test_required_rules_are_present():
    required = """
        hvdifftap.14 hvdifftap.15a hvdifftap.15b hvdifftap.16 hvdifftap.17
        hvdifftap.18 hvdifftap.19 hvdifftap.20 hvdifftap.21 hvdifftap.22
        hvdifftap.23 hvdifftap.24 difftap.1 difftap.2 difftap.3
        poly.1a poly.2 poly.4 poly.7 poly.8 poly.9 poly.10 hvpoly.13 hvpoly.14
        licon.1 licon.2 licon.5a licon.5c licon.7 licon.8 licon.8a licon.9
        licon.10 licon.11 licon.11a licon.11c licon.13 licon.14 licon.15 licon.17
        npc.1 npc.2 npc.4 li.1 li.3 li.5 li.6 ct.1 ct.2 ct.4
        m1.1 m1.2 m1.4 m1.5 m1.6 nwell.1 nwell.2a hvnwell.8 hvnwell.9
        n/psd.1 n/psd.2 n/psd.5a n/psd.5b difftap.10
        hvi.1 hvi.2a hvi.4 hvi.5 hvntm.1 hvntm.2 hvntm.3 hvntm.4 hvntm.5
        hvntm.6a hvntm.9 LU.2 LU.3
    """.split()
    missing = [n for n in required if n not in rules.names()]
    assert not missing


@pytest.mark.parametrize("name, kit, drawn", [
    ("hvdifftap.24", 0.43, 0.48),
    ("hvdifftap.17", 0.33, 0.38),
    ("hvdifftap.15b", 0.37, 0.39),
    ("poly.2", 0.21, 0.23),
    ("licon.1", 0.17, 0.17),
    ("licon.11", 0.055, 0.075),
    ("hvi.2a", 0.7, 0.75),
    ("hvntm.3", 0.185, 0.235),
    ("hvpoly.13", 0.5, 0.5),
    ("LU.2", 15.0, 12.0),
])
def test_more_real_values(name, kit, drawn):
    assert rules.kit(name) == kit
    assert rules.drawn(name) == drawn


def test_table_lists_every_rule_once():
    table = rules.table()
    names = [r.name for r in table]
    assert len(names) == len(set(names)) == len(rules.names())
    for rule in table:
        assert rule.sources(), rule.name


# Checks made on loading.

def test_small_table_loads(tmp_path):
    table = rules.load(small(tmp_path))
    assert table.kit("hvdifftap.18") == 0.43
    assert table.drawn("hvdifftap.18") == 0.48
    assert [r.name for r in table.table()] == ["hvdifftap.18"]


def test_drawn_one_grid_step_below_fails(tmp_path):
    with pytest.raises(ValueError, match="hvdifftap.18.*drawn value 0.475"):
        rules.load(small(tmp_path, drawn=0.475))


def test_drawn_one_grid_step_above_fails(tmp_path):
    with pytest.raises(ValueError, match="drawn value 0.485"):
        rules.load(small(tmp_path, drawn=0.485))


def test_drawn_is_rounded_up_to_the_grid(tmp_path):
    text = HEADER + """
[[rule]]
name = "licon.11"
what = "Diffusion licon to gate spacing"
group = "licon"
kind = "spacing"
magic = 0.0551
kit = 0.0551
margin = 0.02
drawn = {drawn}
"""
    assert rules.load(write(tmp_path, text.format(drawn=0.08))).drawn("licon.11") == 0.08
    with pytest.raises(ValueError, match="drawn"):
        rules.load(write(tmp_path, text.format(drawn=0.0751)))


def test_kit_lower_than_a_source_fails(tmp_path):
    with pytest.raises(ValueError, match="hvdifftap.18.*kit value 0.34 is not the largest"):
        rules.load(small(tmp_path, kit=0.34, drawn=0.39))


def test_kit_higher_than_every_source_fails(tmp_path):
    with pytest.raises(ValueError, match="kit value"):
        rules.load(small(tmp_path, kit=0.5, drawn=0.55))


def test_maximum_distance_takes_the_smallest_source_and_rounds_down(tmp_path):
    text = HEADER + """
[[rule]]
name = "LU.2"
what = "Largest distance from N diffusion to a P tap"
group = "latchup"
kind = "distance"
magic = 15.0
full_deck = {other}
kit = 15.0
margin = -3.0
drawn = 12.0
"""
    assert rules.load(write(tmp_path, text.format(other=16.0))).drawn("LU.2") == 12.0
    with pytest.raises(ValueError, match="smallest"):
        rules.load(write(tmp_path, text.format(other=14.0)))


def test_margin_other_than_the_published_one_fails(tmp_path):
    with pytest.raises(ValueError, match="published margin 0.05"):
        rules.load(small(tmp_path, margin=0.02, drawn=0.45))


def test_exact_size_takes_no_margin(tmp_path):
    text = HEADER + """
[[rule]]
name = "licon.1"
what = "Licon size"
group = "licon"
kind = "size"
magic = 0.17
kit = 0.17
margin = 0.02
drawn = 0.19
"""
    with pytest.raises(ValueError, match="published margin 0"):
        rules.load(write(tmp_path, text))


def test_area_is_rounded_to_the_grid_squared(tmp_path):
    text = HEADER + """
[[rule]]
name = "nsd.10b"
what = "Tap area"
group = "diffusion"
kind = "area"
magic = 0.07011
kit = 0.07011
margin = 0.0
drawn = {drawn}
"""
    assert rules.load(write(tmp_path, text.format(drawn=0.070125))).drawn("nsd.10b") == 0.070125
    with pytest.raises(ValueError, match="drawn"):
        rules.load(write(tmp_path, text.format(drawn=0.075)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read rule table"):
        rules.load(tmp_path / "nothing.toml")


def test_garbled_file_fails(tmp_path):
    text = small(tmp_path).read_text().replace("kit = 0.43", "kit = = 0.43")
    with pytest.raises(ValueError, match="not valid TOML"):
        rules.load(write(tmp_path, text, "garbled.toml"))


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "garbage.toml"
    path.write_bytes(b"\xff\xfe\x00grid")
    with pytest.raises(ValueError, match="cannot read rule table"):
        rules.load(path)


@pytest.mark.parametrize("change, message", [
    (('kit = 0.43', 'kit = "0.43"'), "kit must be a number"),
    (('group = "wells"', 'group = "well"'), "unknown group"),
    (('kind = "spacing"', 'kind = "gap"'), "unknown kind"),
    (('what = "HV N+ diffusion to nwell spacing"\n', ''), "has no what"),
    (('magic = 0.34\nfull_deck = 0.43\n', ''), "no source"),
    (('margin = 0.05', 'margin = 0.05\nsignof_deck = 0.43'), "unknown field"),
])
def test_malformed_rule_fails(tmp_path, change, message):
    text = small(tmp_path).read_text().replace(*change)
    with pytest.raises(ValueError, match=message):
        rules.load(write(tmp_path, text, "bad.toml"))


def test_duplicate_rule_fails(tmp_path):
    text = HEADER + 2 * HVDIFFTAP_18.format(kit=0.43, margin=0.05, drawn=0.48)
    with pytest.raises(ValueError, match="appears twice"):
        rules.load(write(tmp_path, text))


def test_missing_margins_table_fails(tmp_path):
    text = "grid = 0.005\n" + HVDIFFTAP_18.format(kit=0.43, margin=0.05, drawn=0.48)
    with pytest.raises(ValueError, match=r"\[margins\]"):
        rules.load(write(tmp_path, text))


# The published table in doc/rules.rst agrees with rules.toml.

def doc_rows():
    text = (ROOT / "doc" / "rules.rst").read_text()
    body = text[text.index(".. list-table:: Rule table"):]
    rows, row = [], None
    for line in body.splitlines()[1:]:
        if line.startswith("   * - "):
            row = [line[len("   * - "):]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[len("     - "):])
    return rows[1:]  # without the header row


def test_doc_table_matches_rules_toml():
    rows = doc_rows()
    table = rules.table()
    assert [r[0] for r in rows] == [f"``{r.name}``" for r in table]
    for row, rule in zip(rows, table):
        name, what, sources, kit, _, margin, drawn = row
        assert what == rule.what, rule.name
        assert float(kit) == rule.kit, rule.name
        assert float(margin) == rule.margin, rule.name
        assert float(drawn) == rule.drawn, rule.name
        given = [None if v == "–" else float(v) for v in sources.split(" / ")]
        assert given == [rule.magic, rule.signoff_deck, rule.full_deck], rule.name


def test_doc_states_how_the_values_were_taken():
    text = (ROOT / "doc" / "rules.rst").read_text()
    assert "taken by reading each rule in the three files" in " ".join(text.split())


def test_spot_check_against_the_kit_files():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's rule files cannot be read"
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    magic = (tech / "magic/sky130A.tech").read_text()
    signoff = (tech / "klayout/drc/sky130A_mr.drc").read_text()
    full = (tech / "klayout/drc/sky130A.lydrc").read_text()
    # hvdifftap.18 and .24: 0.43 in the full deck, in neither sign-off source.
    assert re.search(r'separation\(diff, 0\.43, euclidian\)\.output\("hvdifftap\.18"', full)
    assert re.search(r'separation\(nwell, 0\.43, euclidian\)\.output\("hvdifftap\.24"', full)
    assert "hvdifftap" not in signoff
    assert re.search(r"\*mvndiff,\*mvndiode,mvnfet,mvnnfet,nnfet allnwell 340", magic)
    # hvdifftap.20: 0.43 in the full deck, Magic applies 0.13 to MV P taps.
    assert re.search(r'separation\(tap, 0\.43, euclidian\)\.output\("hvdifftap\.20"', full)
    assert re.search(r"spacing \*mvpsd allnwell 130", magic)
    # hvntm.3: 0.185 in the full deck only.
    assert re.search(r'0\.185, euclidian\)\.output\("hvntm\.3"', full)
    assert "hvntm.3" not in signoff
    # hvpoly.13: coded at 0.35 in the full deck, 0.5 in Magic.
    assert re.search(r'space\(0\.35, euclidian\)\.output\("hvpoly\.13"', full)
    assert re.search(r"edge4way mvndiff mvnfet,mvnfetesd 500", magic)
    # The full deck ships with its front-end checks off.
    assert re.search(r"^FEOL\s*=\s*false", full, re.M)
