from pathlib import Path

import liberty.parser
import pytest

from etchloop.cells import cell_modules
from etchloop.checks import blocktiming, pathspice
from etchloop.checks.blocktiming import Stage, TimedPath, TimingError
from etchloop.checks.pathspice import OpinionError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "timing"
TT = ROOT / "lib" / "etchloop_hv__tt_025C_3v30.lib"
LIMITS = ROOT / "signoff" / "etchloop.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# the sta output of the release 1 block at tt, from the run of this check on 014271f
COMPARATOR = CASES / "comparator_tt.txt"
PAIR = CASES / "pair.v"
PAIR_SPEF = CASES / "pair.spef.txt"


def paths_of(name):
    return (CASES / name).read_text()


def pair_corner(spef=PAIR_SPEF):
    return blocktiming.Corner("tt", TT, spef)


# the path report

def test_real_report_gives_the_worst_path_and_its_stages():
    timing = blocktiming.read_run(COMPARATOR.read_text(), pair_corner())
    path = timing.path
    assert (path.start, path.start_edge, path.end, path.end_edge) == ("A[0]", "fall", "PAR_N", "fall")
    assert path.arrival == 2.885928
    assert (timing.paths, timing.nets, timing.unannotated) == (4, 82, 2)
    assert [stage.instance for stage in path.stages] == ["a_inverter_0", "bit_0", "parity_1_0", "parity_2_0", "parity_3_0"]
    first, second = path.stages[:2]
    assert first == Stage("a_inverter_0", "etchloop_hv__inv_1", "A", "Y", "fall", "rise", "A[0]", "a_n_0",
                          wire=0.000083, delay=0.124053, arrival=0.124137, load=0.002945, slew=0.091679)
    assert (second.input_pin, second.output_pin, second.input_edge, second.output_edge) == ("A_N", "X_N", "rise", "fall")
    assert (second.input_net, second.output_net, second.delay, second.load) == ("a_n_0", "same_0", 0.695590, 0.007229)
    assert path.stages[-1].output_net == "PAR_N"


def test_first_stage_against_the_liberty_table_by_hand():
    # inv_1 A to Y cell_rise of lib/etchloop_hv__tt_025C_3v30.lib around the
    # report's 0.200167 ns at a_inverter_0/A and 0.002945 pF on a_n_0:
    #   slew 0.15: 0.101138 at 0.002 pF, 0.146814 at 0.006 pF
    #   slew 0.4:  0.157008 at 0.002 pF, 0.22257 at 0.006 pF
    across = (0.002945 - 0.002) / (0.006 - 0.002)
    down = (0.200167 - 0.15) / (0.4 - 0.15)
    low = 0.101138 + across * (0.146814 - 0.101138)
    high = 0.157008 + across * (0.22257 - 0.157008)
    by_hand = low + down * (high - low)
    assert by_hand == pytest.approx(0.12408, abs=1e-5)
    stage = blocktiming.read_run(COMPARATOR.read_text(), pair_corner()).path.stages[0]
    assert stage.delay == pytest.approx(by_hand, rel=0.005)


def test_line_cut_in_half_fails():
    with pytest.raises(TimingError, match="path line 15 is not understood"):
        blocktiming.read_paths(paths_of("cut_line.txt"))


def test_report_without_a_path_fails():
    with pytest.raises(TimingError, match="no path"):
        blocktiming.read_paths(paths_of("no_path.txt"))


@pytest.mark.parametrize("case", ["worse_first.txt", "worse_last.txt"])
def test_worst_of_two_paths_in_either_order(case):
    paths = blocktiming.read_paths(paths_of(case))
    assert sorted(path.arrival for path in paths) == [2.873709, 2.885928]
    found = blocktiming.worst(paths)
    assert (found.end, found.arrival) == ("PAR_N", 2.885928)


def test_unknown_path_line_fails():
    text = paths_of("worse_first.txt").replace("a_n_0 (net)", "a_n_0 (wire)", 1)
    with pytest.raises(TimingError, match="unknown description"):
        blocktiming.read_paths(text)


def test_missing_paths_section_fails():
    text = COMPARATOR.read_text().replace("== paths\n", "")
    with pytest.raises(TimingError, match="no paths section"):
        blocktiming.read_run(text, pair_corner())


def test_unlinked_cell_fails():
    with pytest.raises(TimingError, match="a_inverter_0 .etchloop_hv__inv_9."):
        blocktiming.read_links("unlinked a_inverter_0 etchloop_hv__inv_9\n")


def test_unannotated_signal_driver_fails_and_supplies_pass():
    supplies = "Found 2 unannotated drivers.\n VGND\n VPWR\nFound 0 partially unannotated drivers.\n"
    assert blocktiming.read_annotation(supplies) == 2
    signal = "Found 3 unannotated drivers.\n VGND\n VPWR\n a_inverter_0/Y\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(TimingError, match="a_inverter_0/Y"):
        blocktiming.read_annotation(signal)
    partial = "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n bit_0/X\n"
    with pytest.raises(TimingError, match="bit_0/X"):
        blocktiming.read_annotation(partial)


# the SPEF reader

def test_spef_total_is_ground_and_coupling():
    caps = pathspice.read_spef(PAIR_SPEF)
    assert sorted(caps) == ["A", "B", "X", "X_N", "a_n", "b_n"]
    # A: ground 0.0005 + 0.001 + 0.0004 pF, coupling to B 0.0006 pF
    assert caps["A"] == pytest.approx(2.5e-15, rel=1e-9)
    # a_n: ground 0.0003 + 0.0007 pF, coupling to b_n 0.0002 pF
    assert caps["a_n"] == pytest.approx(1.2e-15, rel=1e-9)


def test_garbled_spef_fails():
    with pytest.raises(OpinionError, match="0.0O04 is not a number"):
        pathspice.read_spef(CASES / "garbled.spef.txt")


def test_spef_whose_capacitance_misses_its_total_fails(tmp_path):
    path = tmp_path / "short.spef"
    path.write_text(PAIR_SPEF.read_text().replace("4 *1:1 *2:1 0.0006\n", ""))
    with pytest.raises(OpinionError, match="net A adds up to 0.0019, not its total 0.0025"):
        pathspice.read_spef(path)


def test_spef_cut_inside_a_net_fails(tmp_path):
    path = tmp_path / "cut.spef"
    text = PAIR_SPEF.read_text()
    path.write_text(text[: text.rindex("*END")])
    with pytest.raises(OpinionError, match="ends inside net X_N"):
        pathspice.read_spef(path)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(OpinionError, match="missing"):
        pathspice.read_spef(tmp_path / "none.spef")


# the 10% bound

@pytest.mark.parametrize("simulated, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_bound_of_ten_percent(simulated, inside):
    assert pathspice.within(simulated, 1.0) is inside


def test_timed_delay_of_zero_is_not_compared():
    with pytest.raises(OpinionError):
        pathspice.within(0.1, 0.0)


# the deck's cells and held inputs

CHAIN = """
module chain (A, B, C, A_N, X, X_N);
  input A;
  input B;
  input C;
  input A_N;
  output X;
  output X_N;
  wire a_n;
  wire b_n;
  wire c_n;
  wire middle;
  wire middle_n;
  etchloop_hv__inv_1 a_inverter (.A(A), .Y(a_n));
  etchloop_hv__inv_1 b_inverter (.A(B), .Y(b_n));
  etchloop_hv__inv_1 c_inverter (.A(C), .Y(c_n));
  etchloop_hv__dxor2_1 first (.A(A), .A_N(a_n), .B(B), .B_N(b_n), .X(middle), .X_N(middle_n));
  etchloop_hv__dand2_1 second (.A(middle), .A_N(middle_n), .B(C), .B_N(c_n), .X(X), .X_N(X_N));
  etchloop_hv__fill_1 filler ();
endmodule
"""


def stage(instance, cell, pins, edges, nets):
    return Stage(instance, cell, *pins, *edges, *nets, wire=0.0, delay=0.5, arrival=0.5, load=0.005, slew=0.1)


def chain_plan(tmp_path, text=CHAIN, second=("rise", "rise")):
    path = tmp_path / "chain.v"
    path.write_text(text)
    netlist = pathspice.read_netlist(path, "chain")
    timed = TimedPath("A", "X", "rise", "rise", 1.0, (
        stage("first", "etchloop_hv__dxor2_1", ("A", "X"), ("rise", "rise"), ("A", "middle")),
        stage("second", "etchloop_hv__dand2_1", ("A", "X"), second, ("middle", "X")),
    ))
    return pathspice.Planner(timed, netlist, cell_modules()).plan()


def test_path_entering_on_a_brings_the_inverter_of_a_n(tmp_path):
    plan = chain_plan(tmp_path)
    assert plan.members == {"first": "stage 1", "second": "stage 2", "a_inverter": "complement driver"}
    assert plan.levels["a_n"] == (1, 0)
    # X = A ^ B rises with A only at B = 0, and X = A & B with B = 1
    assert plan.held == {"B": 0, "b_n": 1, "C": 1, "c_n": 0}


def test_complement_without_a_driver_fails(tmp_path):
    text = CHAIN.replace(".A_N(a_n), .B(B)", ".A_N(A_N), .B(B)")
    with pytest.raises(OpinionError, match="nothing in the netlist drives its complement A_N"):
        chain_plan(tmp_path, text)


def test_edge_that_no_side_state_gives_fails(tmp_path):
    # X of an AND2 never falls as A rises
    with pytest.raises(OpinionError, match="0 side states of second make A rise to X fall"):
        chain_plan(tmp_path, second=("rise", "fall"))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(OpinionError, match=r"chain.v: line 11 is not understood at 'assign': assign is not read"):
        chain_plan(tmp_path, CHAIN.replace("wire c_n;", "assign c_n = !C;"))


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("endmodule\n", "endmodule\nmodule other ();\nendmodule\n", "text follows its endmodule"),
        ("  input A_N;\n", "", "port A_N has no input, output or inout declaration"),
        ("  wire c_n;\n", "", "line 15: net c_n is not declared"),
        ("  wire middle;\n", "  wire middle;\n  wire middle;\n", "middle is declared twice"),
    ],
    ids=["second module", "port not declared", "undeclared net", "wire twice"],
)
def test_netlist_outside_the_structural_reader_fails(tmp_path, old, new, expected):
    assert old in CHAIN
    with pytest.raises(OpinionError, match=f"chain.v: .*{expected}"):
        chain_plan(tmp_path, CHAIN.replace(old, new))


def test_outputs_left_open_drive_no_net(tmp_path):
    spares = "  etchloop_hv__inv_1 b_spare (.A(B), .Y());\n  etchloop_hv__inv_1 c_spare (.A(C), .Y());\nendmodule"
    plan = chain_plan(tmp_path, CHAIN.replace("endmodule", spares))
    assert plan.members == {"first": "stage 1", "second": "stage 2", "a_inverter": "complement driver"}


def test_input_left_open_fails(tmp_path):
    with pytest.raises(OpinionError, match="second leaves its input B unconnected"):
        chain_plan(tmp_path, CHAIN.replace(".B(C), .B_N(c_n)", ".B(), .B_N(c_n)"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OpinionError, match=r"netlist .*none.v is missing"):
        pathspice.read_netlist(tmp_path / "none.v", "chain")


# runs of sta and ngspice on the small case

def test_missing_sta_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on PATH"):
        blocktiming.time_corner(pair_corner(), PAIR, "pair", ROOT, tmp_path / "tt")
    arguments = ["--netlist", str(PAIR), "--top", "pair", "--corner", f"tt={TT},{PAIR_SPEF}", "--out", str(tmp_path / "timing")]
    assert blocktiming.main(arguments) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "tt: FAIL, sta is not on PATH"
    assert printed[-1].startswith("block timing: FAIL")


@pytest.mark.parametrize("line", ["Critical 226: unsupported table axes.", "Warning: cell x not found.", "Error: no design."])
def test_sta_that_reports_a_critical_warning_or_error_fails(tmp_path, monkeypatch, line):
    # a stand-in sta that prints the line and exits 0, as OpenSTA does after a Critical message
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text(f"#!/bin/sh\necho '{line}'\n")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(TimingError, match=line.split(":")[0]):
        blocktiming.run_sta("exit\n", tmp_path / "run", ROOT)


def test_spef_missing_a_net_fails_in_sta(tmp_path):
    text = PAIR_SPEF.read_text()
    start = text.index("*D_NET *6 ")
    spef = tmp_path / "short.spef"
    spef.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(TimingError, match="b_inverter/Y"):
        blocktiming.time_corner(pair_corner(spef), PAIR, "pair", ROOT, tmp_path / "tt")


@pytest.fixture(scope="module")
def pair_timing(tmp_path_factory):
    return blocktiming.time_corner(pair_corner(), PAIR, "pair", ROOT, tmp_path_factory.mktemp("sta"))


def test_sta_on_the_small_case(pair_timing):
    path = pair_timing.path
    assert (path.start, path.start_edge, path.end, path.end_edge) == ("A", "fall", "X_N", "fall")
    assert [stage.instance for stage in path.stages] == ["a_inverter", "bit"]
    # a_n carries 0.0012 pF from the SPEF, ground and coupling, and bit's A_N pin
    library = liberty.parser.parse_liberty(TT.read_text())
    pin = library.get_groups("cell", "etchloop_hv__dxor2_1")[0].get_groups("pin", "A_N")[0]
    assert path.stages[0].load == pytest.approx(0.0012 + float(pin["capacitance"]), abs=2e-6)


def test_ngspice_agrees_on_the_small_case(pair_timing, tmp_path):
    opinion = pathspice.second_opinion(
        pair_timing.path, corner="tt", liberty=TT, spef=PAIR_SPEF, netlist=PAIR, top="pair", extracted=EXTRACTED,
        limits=LIMITS, folder=tmp_path, slew=blocktiming.INPUT_SLEW, load=blocktiming.OUTPUT_LOAD * 1e-12,
    )
    assert opinion.plan.held == {"B": 1, "b_n": 0}
    deck = (tmp_path / "deck.spice").read_text()
    # X and X_N are output ports, with their SPEF capacitance and the 10 fF of the script
    assert "cx n_x 0 1.2e-14" in deck
    assert opinion.agrees, "\n".join(opinion.lines())
