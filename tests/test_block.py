import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from etchloop import rules, template

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("netlist")
platform = load("platform")
gds = load("gds")


def kit_lef():
    path = Path(os.environ.get("PDK_ROOT", "")) / platform.KIT_LEF
    if not path.is_file():
        pytest.fail(f"the kit's technology LEF {path} is missing")
    return path


def layer(text, name):
    return platform.LAYER.search(text[text.index(f"\nLAYER {name}\n"):]).group(2)


def via(text, name):
    start = text.index(f"\nVIA {name} DEFAULT\n")
    return text[start:text.index(f"END {name}\n", start)]


# netlist

def test_comparator_uses_every_logic_cell_in_the_counts_of_the_design():
    counts = {}
    for cell, _, _ in netlist.instances():
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {netlist.INV: 16, netlist.XOR2: 8 + 7, netlist.AND2: 7 + 1, netlist.TIE: 1}


def test_every_net_has_one_driver_and_every_instance_name_is_its_own():
    drivers = {}
    names = set()
    for cell, name, pins in netlist.instances():
        assert name not in names
        names.add(name)
        outputs = {"Y"} if cell == netlist.INV else {"HI", "LO"} if cell == netlist.TIE else {"X", "X_N"}
        for pin in outputs:
            assert pins[pin] not in drivers
            drivers[pins[pin]] = name
    assert set(netlist.OUTPUTS) <= set(drivers)
    assert not names & set(drivers)


def test_enable_stage_takes_the_tie_cell_as_its_pair():
    stage = {name: pins for _, name, pins in netlist.instances()}["equal_enable"]
    tie = {name: pins for _, name, pins in netlist.instances()}["enable_tie"]
    assert (stage["B"], stage["B_N"]) == (tie["HI"], tie["LO"])
    assert (stage["X"], stage["X_N"]) == ("EQ", "EQ_N")


def test_netlist_refuses_a_width_that_the_trees_cannot_halve():
    with pytest.raises(ValueError):
        netlist.instances(6)


def test_verilog_declares_the_ports_and_one_line_an_instance():
    text = netlist.verilog()
    assert "module comparator (A, B, EQ, EQ_N, PAR, PAR_N);" in text
    assert text.count(" (.") == len(netlist.instances())


# platform

def test_platform_adds_the_site_and_the_template_pitches():
    text = platform.technology(kit_lef().read_text(), "kit")
    assert f"SITE {template.SITE_NAME}\n" in text
    assert "SIZE 0.48 BY 4.07 ;" in text
    assert "PITCH 0.37 ;" in layer(text, "met1") and "OFFSET 0.185 ;" in layer(text, "met1")
    assert "PITCH 0.48 ;" in layer(text, "li1") and "PITCH 0.48 ;" in layer(text, "met2")
    assert "PITCH 0.68 ;" in layer(text, "met3")


def test_platform_draws_the_router_shapes_at_the_drawn_values():
    text = platform.technology(kit_lef().read_text(), "kit")
    assert f"WIDTH {rules.drawn('m1.1'):g} ;" in layer(text, "met1")
    assert f"WIDTH {rules.drawn('li.1'):g} ;" in layer(text, "li1")
    assert f"ENCLOSURE BELOW {rules.drawn('via.4a'):g} {rules.drawn('via.5a'):g} ;" in layer(text, "via")
    # the kit's L1M1_PR met1 pad is 0.29 by 0.23 around a 0.17 mcon
    half = 0.085
    long, short = half + rules.drawn("m1.5"), half + rules.drawn("m1.4")
    assert f"RECT -{long:g} -{short:g} {long:g} {short:g} ;" in via(text, "L1M1_PR")
    long, short = 0.075 + rules.drawn("via.5a"), 0.075 + rules.drawn("via.4a")
    assert f"RECT -{long:g} -{short:g} {long:g} {short:g} ;" in via(text, "M1M2_PR")


def test_tracks_follow_the_template():
    text = platform.tracks(platform.technology(kit_lef().read_text(), "kit"))
    assert "make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in text
    assert "make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92" in text


def test_platform_fails_on_a_missing_lef(tmp_path):
    with pytest.raises(platform.PlatformError, match="missing"):
        platform.write(tmp_path / "out", tmp_path / "nokit.tlef")


def test_platform_fails_on_a_lef_without_met2():
    text = kit_lef().read_text()
    start = text.index("\nLAYER met2\n")
    cut = text[:start] + text[text.index("END met2\n", start) + len("END met2\n"):]
    with pytest.raises(platform.PlatformError, match="met2"):
        platform.technology(cut, "cut")


def test_platform_fails_on_a_via_enclosure_that_no_rule_names():
    text = kit_lef().read_text().replace("RECT -0.16 -0.13 0.16 0.13 ;", "RECT -0.17 -0.13 0.17 0.13 ;", 1)
    with pytest.raises(platform.PlatformError, match="no rule"):
        platform.technology(text, "odd")


def test_platform_fails_on_a_rule_phrase_that_moved():
    text = kit_lef().read_text().replace("WIDTH 0.14 ;                     # Met1 1", "WIDTH 0.15 ;")
    with pytest.raises(platform.PlatformError, match="WIDTH 0.14"):
        platform.technology(text, "moved")


def test_platform_fails_on_a_file_that_is_no_technology_lef():
    with pytest.raises(platform.PlatformError, match="not a technology LEF"):
        platform.technology("LAYER met1\nEND met1\n", "garbled")


# stream

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 4070 ) ;
COMPONENTS 1 ;
    - fill etchloop_hv__fill_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
"""


def test_stream_replaces_the_abstract_with_the_cell(built, tmp_path):
    definition = tmp_path / "top.def"
    definition.write_text(DEF)
    lef = [str(kit_lef()), str(ROOT / "cells" / "etchloop_hv__fill_1.lef")]
    cells = {"etchloop_hv__fill_1": built / "build" / "gds" / "etchloop_hv__fill_1.gds"}
    assert gds.stream(definition, lef, cells, tmp_path / "top.gds", "top") == ["etchloop_hv__fill_1"]
    layout = db.Layout()
    layout.read(str(tmp_path / "top.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["top"]
    assert not layout.cell("etchloop_hv__fill_1").is_empty()


def test_stream_fails_on_a_placed_cell_without_gds(tmp_path):
    definition = tmp_path / "top.def"
    definition.write_text(DEF)
    lef = [str(kit_lef()), str(ROOT / "cells" / "etchloop_hv__fill_1.lef")]
    with pytest.raises(gds.StreamError, match="no GDS"):
        gds.stream(definition, lef, {}, tmp_path / "top.gds", "top")


def test_stream_fails_on_a_missing_def(tmp_path):
    with pytest.raises(gds.StreamError, match="missing"):
        gds.stream(tmp_path / "none.def", [], {}, tmp_path / "top.gds", "top")
