import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from etchloop import spice
from etchloop.checks import ratio
from etchloop.checks.ratio import Case
from second_opinions import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ratio"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"

# tt at 25 C and 3.3 V, the one point compared with a second simulation
SECTION = "tt"
VDD = 3.3

# The second simulation: the AND2's true tree (the nfets of its two levels in
# series, both gates high) against one load pfet with its gate low, each
# drain held at VDD/2 by its own source.
HAND = """
.temp 25
vdd vdd 0 3.3
vmid mid 0 1.65
vtree mid top 0
xtop top vdd stack 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
xbottom stack vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
vload drain mid 0
xload drain 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
"""

HAND_RATIO = """
op
let hand = i(vtree) / i(vload)
print hand
"""

# unit currents of the architecture's corner table at tt, 25 C, 3.3 V, in uA
UNIT = {"nfet_unit_ua": 346, "pfet_unit_ua": 158}


def header(folder):
    path = folder / "header.spice"
    path.write_text(f"{spice.library(SECTION)}\n.temp 25\n")
    return path


def bench(folder, netlist, *cells, vdd=VDD):
    folder.mkdir(exist_ok=True)
    arguments = [*cells, "--header", str(header(folder)), "--netlist", str(netlist), "--folder", str(folder / "run"), "--vdd", str(vdd)]
    return ratio.main(arguments)


def run_bench(folder, netlist, *cells):
    folder.mkdir()
    lines = ratio.measure(list(cells), ratio.subcircuits(netlist.read_text()), header(folder), folder / "run", VDD)
    return "\n".join(lines)


def run_command(folder, netlist, *cells):
    # as signoff runs a command bench, from the project's root with its variables set
    folder.mkdir()
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header(folder)),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_VDD=str(VDD),
        SIGNOFF_TEMP="25",
    )
    done = subprocess.run([sys.executable, "-m", "etchloop.checks.ratio", *cells], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def run_hand(folder):
    text = spice.run(spice.deck(HAND, HAND_RATIO, section=SECTION, title="tree and load by hand"), folder)
    return spice.figures(text)["hand"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ratio")
    # one ngspice process a run, each in its own folder, two at a time
    with ThreadPoolExecutor(max_workers=2) as executor:
        schematic = executor.submit(run_bench, folder / "schematic", CASES / "schematic.spice", AND2, XOR2)
        extracted = executor.submit(run_command, folder / "extracted", CASES / "extracted.spice", AND2)
        hand = executor.submit(run_hand, folder / "hand")
        found = {"schematic": schematic.result(), "extracted": extracted.result(), "hand": hand.result()}
    print()
    print(found["schematic"])
    print(f"hand: {found['hand']:.5g}")
    return found


# against the second simulation

def test_and2_margin_matches_the_hand_run(runs):
    margin = printed(runs["schematic"])[f"{AND2}_margin"]
    assert margin == pytest.approx(runs["hand"], rel=0.01)


def test_and2_is_least_through_its_series_pair(runs):
    assert f"{AND2} least at node_x, A 1 B 1" in runs["schematic"].splitlines()


def test_and2_single_nfet_beats_the_series_pair_and_two_in_parallel_double_it(runs):
    found = printed(runs["schematic"])
    assert found[f"{AND2}_node_x_n_a1_b0"] > 1.4 * found[f"{AND2}_node_x_a1_b1"]
    assert found[f"{AND2}_node_x_n_a0_b0"] == pytest.approx(2 * found[f"{AND2}_node_x_n_a1_b0"], rel=0.01)


@pytest.mark.parametrize("name", sorted(UNIT))
def test_unit_currents_match_the_corner_table(runs, name):
    assert printed(runs["schematic"])[name] == pytest.approx(UNIT[name], rel=0.10)


def test_every_vector_of_each_cell_is_printed(runs):
    names = {name for name in printed(runs["schematic"]) if name.startswith("etchloop_hv__")}
    assert names == {
        f"{AND2}_node_x_a1_b1",
        f"{AND2}_node_x_n_a1_b0",
        f"{AND2}_node_x_n_a0_b1",
        f"{AND2}_node_x_n_a0_b0",
        f"{AND2}_margin",
        f"{XOR2}_node_x_a1_b0",
        f"{XOR2}_node_x_a0_b1",
        f"{XOR2}_node_x_n_a1_b1",
        f"{XOR2}_node_x_n_a0_b0",
        f"{XOR2}_margin",
    }


def test_extracted_form_gives_the_schematic_ratios(runs):
    schematic, extracted = printed(runs["schematic"]), printed(runs["extracted"])
    names = [name for name in extracted if name.startswith(AND2)]
    assert len(names) == 5
    for name in names:
        assert extracted[name] == pytest.approx(schematic[name], rel=1e-3), name


# netlist rewriting

def test_split_moves_only_the_load_ends_whichever_way_they_are_written():
    cell = ratio.subcircuits((CASES / "extracted.spice").read_text())[AND2]
    text, ports = ratio.split(cell)
    lines = {line.split()[0]: line.split()[1:5] for line in text.splitlines()[1:-1] if line.startswith("X")}
    assert lines["X4"] == ["VPWR", "node_x_n", "node_x_load", "VPB"]
    assert lines["X5"] == ["node_x_n_load", "node_x", "VPWR", "VPB"]
    assert lines["X1"] == ["stack", "A", "node_x", "VNB"]
    assert lines["X7"] == ["VPWR", "node_x", "X", "VPB"]
    assert ports[-4:] == ["node_x", "node_x_n", "node_x_load", "node_x_n_load"]
    assert ports[:-4] == cell.ports


def test_continued_line_is_joined():
    cell = ratio.subcircuits((CASES / "extracted.spice").read_text())[AND2]
    x9 = next(words for words in cell.elements if words[0] == "X9")
    assert x9[-2:] == ["w=1.05", "l=0.5"]


def test_trees_are_turned_on_by_the_function_of_the_output_each_node_drives():
    found = {(case.cell, case.node, case.vector) for name, module in ratio.CELLS.items() for case, _ in ratio.cases(name, module)}
    assert found == {
        (AND2, "node_x", (("A", 1), ("B", 1))),
        (AND2, "node_x_n", (("A", 1), ("B", 0))),
        (AND2, "node_x_n", (("A", 0), ("B", 1))),
        (AND2, "node_x_n", (("A", 0), ("B", 0))),
        (XOR2, "node_x", (("A", 1), ("B", 0))),
        (XOR2, "node_x", (("A", 0), ("B", 1))),
        (XOR2, "node_x_n", (("A", 1), ("B", 1))),
        (XOR2, "node_x_n", (("A", 0), ("B", 0))),
    }


# the least case

UNIT_FIGURES = {"nfet": 346e-6, "pfet": 158e-6}
SERIES = Case(AND2, "node_x", (("A", 1), ("B", 1)))
SINGLE = Case(AND2, "node_x_n", (("A", 1), ("B", 0)))
OTHER = Case(XOR2, "node_x", (("A", 1), ("B", 0)))


@pytest.mark.parametrize("first, second", [((SERIES, 1.6), (SINGLE, 2.0)), ((SINGLE, 2.0), (SERIES, 1.6))])
def test_margin_is_the_least_ratio_in_either_order(first, second):
    lines = ratio.report([AND2], dict([first, second]), UNIT_FIGURES)
    assert f"{AND2}_margin = 1.6" in lines
    assert f"{AND2} least at node_x, A 1 B 1" in lines


@pytest.mark.parametrize("first, second", [((SERIES, 1.6), (SINGLE, 1.59)), ((SINGLE, 1.59), (SERIES, 1.6))])
def test_margin_follows_the_other_node_when_it_is_lower(first, second):
    lines = ratio.report([AND2], dict([first, second]), UNIT_FIGURES)
    assert f"{AND2}_margin = 1.59" in lines
    assert f"{AND2} least at node_x_n, A 1 B 0" in lines


def test_each_cell_takes_only_its_own_cases():
    lines = ratio.report([AND2, XOR2], {SERIES: 2.5, OTHER: 1.2}, UNIT_FIGURES)
    assert f"{AND2}_margin = 2.5" in lines
    assert f"{XOR2}_margin = 1.2" in lines


def test_unit_currents_are_printed_in_microamperes():
    lines = ratio.report([AND2], {SERIES: 2.5}, UNIT_FIGURES)
    assert lines[:2] == ["nfet_unit_ua = 346", "pfet_unit_ua = 158"]


# inputs that must fail

def failure(capsys, code):
    assert code == 1
    out, err = capsys.readouterr()
    assert out == ""
    return err


def edited(tmp_path, old, new, source="schematic.spice"):
    text = (CASES / source).read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def test_missing_netlist_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, tmp_path / "cells.spice", AND2))
    assert "netlist" in err and "is missing" in err


def test_empty_netlist_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text("\n")
    assert "is empty" in failure(capsys, bench(tmp_path, path, AND2))


def test_garbled_netlist_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, CASES / "garbled.spice", AND2))
    assert "line 5 is not understood" in err


@pytest.mark.parametrize(
    "old, new, says",
    [
        ("w=0.85 l=0.5\nXx_b", "w=0.85 l=0.5\nQx_b", "only devices, capacitors and resistors"),
        ("Xx_b stack B VGND VNB", "Xx_b stack B VGND VNB w=0.85\nXx_c", "drain, gate, source, bulk and model"),
        (".ends\n\n* etchloop_hv__dxor2_1", "\n* etchloop_hv__dxor2_1", "inside .subckt"),
    ],
)
def test_broken_structure_fails(tmp_path, capsys, old, new, says):
    err = failure(capsys, bench(tmp_path, edited(tmp_path, old, new), AND2))
    assert says in err


def test_missing_cell_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, CASES / "extracted.spice", AND2, XOR2))
    assert f"no .subckt {XOR2}" in err


def test_unknown_cell_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, CASES / "schematic.spice", "etchloop_hv__inv_1"))
    assert "not a DCVSL cell" in err


def test_missing_node_fails(tmp_path, capsys):
    path = edited(tmp_path, " node_x_n ", " node_y ", source="extracted.spice")
    assert f"{AND2} has no net node_x_n" in failure(capsys, bench(tmp_path, path, AND2))


def test_missing_load_fails(tmp_path, capsys):
    line = next(line for line in (CASES / "extracted.spice").read_text().splitlines() if line.startswith("X4 "))
    path = edited(tmp_path, line + "\n", "", source="extracted.spice")
    assert "no load on node_x " in failure(capsys, bench(tmp_path, path, AND2))


def test_load_from_the_wrong_supply_is_no_load(tmp_path, capsys):
    path = edited(tmp_path, "X5 node_x_n node_x VPWR VPB", "X5 node_x_n node_x VGND VPB", source="extracted.spice")
    assert "no load on node_x_n " in failure(capsys, bench(tmp_path, path, AND2))


def test_missing_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = ratio.main([AND2, "--netlist", str(CASES / "schematic.spice"), "--folder", str(tmp_path), "--vdd", "3.3"])
    assert "SIGNOFF_HEADER is not set" in failure(capsys, code)


@pytest.mark.parametrize("vdd", ["3.3V", "nan", "0"])
def test_supply_that_is_no_voltage_fails(tmp_path, capsys, vdd):
    assert "not a positive number" in failure(capsys, bench(tmp_path, CASES / "schematic.spice", AND2, vdd=vdd))


def test_ngspice_error_fails(tmp_path, capsys):
    path = edited(tmp_path, "Xx_up X node_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5", "Xx_up X node_x VPWR VPB nokit_pfet")
    assert "ngspice failed" in failure(capsys, bench(tmp_path, path, AND2))


def test_unprinted_figure_fails():
    with pytest.raises(ratio.BenchError, match="load_1"):
        ratio.ratios([SERIES, SINGLE], {"tree_0": 2e-4, "load_0": 1e-4, "tree_1": 2e-4})


def test_unprinted_unit_current_fails():
    with pytest.raises(ratio.BenchError, match="pfet"):
        ratio.report([AND2], {SERIES: 2.5}, spice.Figures(nfet=346e-6))


def test_load_that_carries_no_current_fails():
    with pytest.raises(ratio.BenchError, match="the load carries"):
        ratio.ratios([SERIES], {"tree_0": 2e-4, "load_0": 0.0})


@pytest.mark.parametrize("expression", ["A&C", "A&&B", "A+B"])
def test_function_beyond_the_inputs_fails(expression):
    with pytest.raises(ratio.BenchError, match="function"):
        ratio.evaluate(expression, {"A": 1, "A_N": 0, "B": 1, "B_N": 0})
