import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import pytest

from etchloop import compare, spice
from etchloop.characterise import Corner
from etchloop.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
EXTRACTED = ROOT / "build" / "extracted"
INV = "etchloop_hv__inv_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
KIT_INV = "sky130_fd_sc_hvl__inv_1"
TT = Corner("tt", "tt", 3.3, 25.0)

# The kit's inv_1 alone at tt, written out here: a straight ramp of 0.2 ns
# from 20% to 80% is 0.2 / 0.6 ns from rail to rail, rising at 1 ns and
# falling at 7 ns, with 10 fF on Y. Its supply's charge is taken over
# 0.5 ns to 12.5 ns, in which Y rises and falls once.
HAND = """
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 3.3
va a 0 pwl(0 0 1n 0 1.333333n 3.3 7n 3.3 7.333333n 0)
xinv a 0 0 vdd vdd y sky130_fd_sc_hvl__inv_1
cy y 0 10f
"""
HAND_RUN = """
tran 2p 13n 0 2p
meas tran hand_fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
meas tran hand_rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
meas tran hand_charge integ i(vdd) from=0.5n to=12.5n
"""
# The same inverter as six stages in a row at tt, each output with 2 fF, the
# fourth on a supply of its own. After three inversions its input falls as
# the ramp rises.
HAND_CHAIN = """
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 3.3
vfourth fourth 0 3.3
va y0 0 pwl(0 0 1n 0 1.333333n 3.3 7n 3.3 7.333333n 0)
x1 y0 0 0 vdd vdd y1 sky130_fd_sc_hvl__inv_1
x2 y1 0 0 vdd vdd y2 sky130_fd_sc_hvl__inv_1
x3 y2 0 0 vdd vdd y3 sky130_fd_sc_hvl__inv_1
x4 y3 0 0 fourth fourth y4 sky130_fd_sc_hvl__inv_1
x5 y4 0 0 vdd vdd y5 sky130_fd_sc_hvl__inv_1
x6 y5 0 0 vdd vdd y6 sky130_fd_sc_hvl__inv_1
c1 y1 0 2f
c2 y2 0 2f
c3 y3 0 2f
c4 y4 0 2f
c5 y5 0 2f
c6 y6 0 2f
"""
HAND_CHAIN_RUN = """
tran 2p 13n 0 2p
meas tran hand_rise trig v(y3) val=1.65 fall=1 targ v(y4) val=1.65 rise=1
meas tran hand_fall trig v(y3) val=1.65 rise=1 targ v(y4) val=1.65 fall=1
meas tran hand_charge integ i(vfourth) from=0.5n to=12.5n
"""
# The extracted AND2 alone at tt with B at 1 and A_N the mirror of A, 10 fF
# on each output and its own supply.
HAND_AND2 = """
.temp 25
.option gmin=1e-15
.include "{netlist}"
vdd vdd 0 3.3
vhigh high 0 3.3
va a 0 pwl(0 0 1n 0 1.333333n 3.3 7n 3.3 7.333333n 0)
van a_n 0 pwl(0 3.3 1n 3.3 1.333333n 0 7n 0 7.333333n 3.3)
xand a a_n high 0 0 0 vdd vdd x x_n etchloop_hv__dand2_1
cx x 0 10f
cxn x_n 0 10f
"""
HAND_AND2_RUN = """
tran 2p 13n 0 2p
meas tran hand_x_rise trig v(a) val=1.65 rise=1 targ v(x) val=1.65 rise=1
meas tran hand_x_fall trig v(a) val=1.65 fall=1 targ v(x) val=1.65 fall=1
meas tran hand_x_n_fall trig v(a) val=1.65 rise=1 targ v(x_n) val=1.65 fall=1
meas tran hand_x_n_rise trig v(a) val=1.65 fall=1 targ v(x_n) val=1.65 rise=1
meas tran hand_charge integ i(vdd) from=0.5n to=12.5n
"""
# The two runs of each share the netlist and models and differ in their stimulus
# code, time step and charge count. The inverter's rise and fall at tt lie
# about 20% apart, so a swapped edge misses these bounds, as does a factor
# of two in the energy.
DELAY_BOUND = 0.01
ENERGY_BOUND = 0.02
LOAD_ENERGY = 10e-15 * 3.3**2 * 1e15


def netlist_of(name):
    return compare.subcircuit_of(ROOT / "cells" / f"{name}.spice", name, name)


def part_of(name):
    return compare.part(name, compare.describe(name), netlist_of(name), name)


def kit_part(kit):
    return next(item for item in compare.kit_parts(list(compare.RAILS), ROOT) if item.label == compare.kit_name(kit))


def signoff_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join((EXTRACTED / f"{name}.spice").read_text() for name in compare.RAILS))
    return path


def run_bench(folder, netlist):
    # as sign-off runs a command bench, from the project's root with its variables set
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))
    return subprocess.run([sys.executable, "-m", "etchloop.compare", "--bench"], cwd=ROOT, env=environment, capture_output=True, text=True)


KIT_INV_NETLIST = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hvl" / "inv_1" / "sky130_fd_sc_hvl__inv_1.spice"


def run_hand(folder, circuit, control, netlist=KIT_INV_NETLIST):
    text = "\n".join(spice.section_lines("tt")) + circuit.format(netlist=netlist)
    found = spice.figures(spice.run(spice.deck(text, control, title="one cell by hand"), folder))
    result = {name.removeprefix("hand_"): value * 1e12 for name, value in found.items() if name != "hand_charge"}
    result["energy"] = -found["hand_charge"] * 3.3 * 1e15
    return result


def printed(text):
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = value
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    (folder / "bench").mkdir()
    with ThreadPoolExecutor(max_workers=2) as executor:
        bench = executor.submit(run_bench, folder / "bench", signoff_netlist(folder / "bench"))
        hand = executor.submit(run_hand, folder / "hand", HAND, HAND_RUN)
        chain = executor.submit(run_hand, folder / "chain", HAND_CHAIN, HAND_CHAIN_RUN)
        and2 = executor.submit(run_hand, folder / "and2", HAND_AND2, HAND_AND2_RUN, EXTRACTED / f"{AND2}.spice")
        done, hand, chain, and2 = bench.result(), hand.result(), chain.result(), and2.result()
    assert done.returncode == 0, done.stderr
    report = json.loads((folder / "bench" / "run" / "samebench.json").read_text())
    print()
    print(done.stdout)
    print(f"hand: {hand}")
    print(f"hand chain: {chain}")
    print(f"hand and2: {and2}")
    return {"stdout": done.stdout, "report": report, "hand": hand, "chain": chain, "and2": and2}


# against the separate run

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_inverter_datasheet_delay_matches_the_hand_run(runs, edge):
    arc = runs["report"]["figures"]["tt"][KIT_INV]["datasheet"]["arcs"]["a"]
    assert arc["delay_ps"]["Y"][edge] == pytest.approx(runs["hand"][edge], rel=DELAY_BOUND)


@pytest.mark.parametrize("run", ["hand", "chain"])
def test_kit_inverter_edges_lie_apart_by_more_than_the_bound(runs, run):
    hand = runs[run]
    assert abs(hand["rise"] - hand["fall"]) > 5 * DELAY_BOUND * min(hand["rise"], hand["fall"])


def test_kit_inverter_datasheet_energy_matches_the_hand_run(runs):
    energy = runs["report"]["figures"]["tt"][KIT_INV]["datasheet"]["energy_fj"]
    assert energy == pytest.approx(runs["hand"]["energy"], rel=ENERGY_BOUND)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_inverter_chain_delay_matches_the_hand_run(runs, edge):
    arc = runs["report"]["figures"]["tt"][KIT_INV]["chain"]["arcs"]["a"]
    assert arc["delay_ps"]["Y"][edge] == pytest.approx(runs["chain"][edge], rel=DELAY_BOUND)


def test_kit_inverter_chain_energy_matches_the_hand_run(runs):
    energy = runs["report"]["figures"]["tt"][KIT_INV]["chain"]["energy_fj"]
    assert energy == pytest.approx(runs["chain"]["energy"], rel=ENERGY_BOUND)


@pytest.mark.parametrize("output, edge", [("X", "rise"), ("X", "fall"), ("X_N", "rise"), ("X_N", "fall")])
def test_and2_datasheet_delay_matches_the_hand_run(runs, output, edge):
    arc = runs["report"]["figures"]["tt"][AND2]["datasheet"]["arcs"]["a_b1"]
    assert arc["delay_ps"][output][edge] == pytest.approx(runs["and2"][f"{output.lower()}_{edge}"], rel=DELAY_BOUND)


def test_and2_datasheet_energy_matches_the_hand_run(runs):
    arc = runs["report"]["figures"]["tt"][AND2]["datasheet"]["arcs"]["a_b1"]
    assert arc["energy_fj"] == pytest.approx(runs["and2"]["energy"], rel=ENERGY_BOUND)


def test_kit_inverter_datasheet_energy_lies_above_its_load_and_below_twice_it(runs):
    energy = runs["report"]["figures"]["tt"][KIT_INV]["datasheet"]["energy_fj"]
    assert LOAD_ENERGY < energy < 2 * LOAD_ENERGY


def test_bias_table_figures_are_the_datasheet_delays_in_ns(runs):
    delays = compare.kit_datasheet_delays(runs["report"])
    assert delays["inv_1", "A to Y rise", "tt"] == pytest.approx(runs["hand"]["rise"] / 1000, rel=DELAY_BOUND)
    assert {key for key in delays if key[0] == "xor2_1" and key[2] == "ss"} == {
        ("xor2_1", f"{pin} to X {edge}, {other}={level}", "ss")
        for pin, other in (("A", "B"), ("B", "A"))
        for level in (0, 1)
        for edge in ("rise", "fall")
    }


# the command bench

def test_bench_prints_every_figure_once_rounded_up(runs):
    found = printed(runs["stdout"])
    expected = [f"{cell}_{figure}_ratio" for cell in compare.RAILS for figure in ("delay", "energy", "area")]
    expected += [f"{cell}_{rail}_delay_ratio" for cell in (AND2, XOR2) for rail in ("x", "x_n")]
    expected += ["etchloop_hv__tie_1_area_ratio"]
    assert sorted(found) == sorted(expected)
    assert all(len(value.split(".")[1]) == compare.DIGITS for value in found.values())


@pytest.mark.parametrize("cell", [AND2, XOR2])
def test_bench_delay_is_the_slower_rail(runs, cell):
    found = printed(runs["stdout"])
    assert found[f"{cell}_delay_ratio"] == max(found[f"{cell}_x_delay_ratio"], found[f"{cell}_x_n_delay_ratio"], key=Decimal)


@pytest.mark.parametrize("cell", [INV, AND2, XOR2])
def test_bench_ratios_are_the_geometric_mean_of_the_corners_by_hand(runs, cell):
    report = runs["report"]
    found = printed(runs["stdout"])
    for rail in compare.RAILS[cell]:
        ratios = []
        for corner in ("tt", "ss"):
            figures = report["figures"][corner]
            ratios.append(figures[cell]["chain"]["delay_ps"][rail.output] / figures[compare.kit_name(rail.kit)]["chain"]["delay_ps"][rail.kit_output])
        name = f"{cell}_{rail.output.lower()}_delay_ratio" if len(compare.RAILS[cell]) > 1 else f"{cell}_delay_ratio"
        hand = math.sqrt(ratios[0] * ratios[1])
        assert Decimal(found[name]) - Decimal("0.0001") < Decimal(repr(hand)) <= Decimal(found[name])
    energies = []
    for corner in ("tt", "ss"):
        figures = report["figures"][corner]
        kit = sum(figures[compare.kit_name(rail.kit)]["chain"]["energy_fj"] for rail in compare.RAILS[cell])
        energies.append(figures[cell]["chain"]["energy_fj"] / kit)
    assert float(found[f"{cell}_energy_ratio"]) == pytest.approx(math.sqrt(energies[0] * energies[1]), abs=1e-4)


def test_bench_areas_by_hand(runs):
    found = printed(runs["stdout"])
    # widths from the LEF files: inv_1 1.44 and 1.44, dand2_1 7.20 against 3.36 and 2.40 um
    assert found[f"{INV}_area_ratio"] == "1.0000"
    assert found[f"{AND2}_area_ratio"] == "1.2500"


def test_loop_call_on_a_candidate_gives_the_bench_figures(runs, tmp_path):
    # a candidate alone with its kit cell, so ngspice takes its own time steps
    text = (EXTRACTED / f"{INV}.spice").read_text().replace(INV, "candidate_7")
    found = compare.measure(INV, text, TT, tmp_path, root=ROOT, subckt="candidate_7")
    ratios = runs["report"]["ratios"][INV]["tt"]
    for bench in compare.BENCHES:
        assert found["ratios"][bench]["rail_delay"]["Y"] == pytest.approx(ratios[bench]["rail_delay"]["Y"], rel=0.002)
        assert found["ratios"][bench]["energy"] == pytest.approx(ratios[bench]["energy"], rel=0.002)


def test_bench_fails_on_a_netlist_without_a_compared_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((EXTRACTED / f"{INV}.spice").read_text())
    done = run_bench(tmp_path, netlist)
    assert done.returncode == 1
    assert f"has no .subckt {AND2}" in done.stderr
    assert done.stdout == ""


def test_bench_fails_without_its_variables(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert compare.main(["--bench"]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_ngspice_failure_fails(tmp_path):
    broken = compare.etchloop_part(INV, CASES / "nokit_inv_1.spice")
    with pytest.raises(CompareError, match="ngspice failed"):
        compare.simulate([broken], TT, tmp_path)


# means, worst rails and ratios

def arc(rise, fall, energy, output="X"):
    return {"delay_ps": {output: {"rise": rise, "fall": fall}}, "energy_fj": energy}


def test_rail_delay_is_the_mean_of_rise_and_fall_over_the_arcs():
    found = compare.summary({"a_b1": arc(100.0, 300.0, 50.0), "b_a1": arc(200.0, 600.0, 70.0)})
    assert found["delay_ps"]["X"] == pytest.approx(300.0)
    assert found["energy_fj"] == pytest.approx(60.0)


def test_arcs_that_switch_other_outputs_fail():
    with pytest.raises(CompareError, match="switches"):
        compare.summary({"a_b1": arc(100.0, 300.0, 50.0), "b_a1": arc(200.0, 600.0, 70.0, output="X_N")})


def test_no_arc_fails():
    with pytest.raises(CompareError, match="no arc"):
        compare.summary({})


@pytest.mark.parametrize("rails", [{"X": 1.2, "X_N": 1.5}, {"X_N": 1.5, "X": 1.2}])
def test_worst_rail_is_the_larger_in_either_order(rails):
    assert compare.worst_rail(rails) == ("X_N", 1.5)


def corner(x, x_n, energy):
    return {bench: {"rail_delay": {"X": x, "X_N": x_n}, "energy": energy} for bench in compare.BENCHES}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_rail_is_taken_after_the_geometric_mean(order):
    # X has the largest single ratio, 1.5 at tt, but its mean with 1.0 at ss
    # is 1.2247, below X_N's steady 1.3
    ratios = {"tt": corner(1.5, 1.3, 1.21), "ss": corner(1.0, 1.3, 0.81)}
    scored = compare.loop_ratios({name: ratios[name] for name in order})["chain"]
    assert scored["worst_rail"] == "X_N"
    assert scored["delay"] == pytest.approx(1.3)
    assert scored["rail_delay"]["X"] == pytest.approx(math.sqrt(1.5))


def test_geometric_mean_by_hand():
    # 1.21 x 0.81 = 0.9801, whose square root is 0.99
    assert compare.geometric_mean([1.21, 0.81]) == pytest.approx(0.99, rel=1e-12)
    scored = compare.loop_ratios({"tt": corner(1.0, 1.0, 1.21), "ss": corner(1.0, 1.0, 0.81)})
    assert scored["chain"]["energy"] == pytest.approx(0.99, rel=1e-12)


@pytest.mark.parametrize("values", [[1.2, 0.0], [1.2, -1.0], [1.2, math.nan], []])
def test_geometric_mean_of_no_positive_numbers_fails(values):
    with pytest.raises(CompareError):
        compare.geometric_mean(values)


def test_ratio_just_past_one_prints_past_one():
    assert compare.printed(1.0 + 1e-9) == Decimal("1.0001")
    assert compare.printed(1.0) == Decimal("1.0000")


def test_ratio_just_past_the_ratchet_bound_prints_past_it():
    # 1.3264 x 1.01 = 1.339664, rounded up in the fourth decimal
    bound = compare.ratchet("1.3264")
    assert bound == Decimal("1.3397")
    assert compare.printed(1.3397) == bound
    assert compare.printed(1.3397 + 1e-9) > bound


def test_bench_lines_from_a_report():
    rails = {"X": 1.1, "X_N": 1.4}
    report = {
        "scores": {
            INV: {"chain": {"rail_delay": {"Y": 0.93}, "delay": 0.93, "energy": 1.05}},
            AND2: {"chain": {"rail_delay": rails, "delay": 1.4, "energy": 2.0}},
        },
        "areas": {INV: {"ratio": 1.0}, AND2: {"ratio": 1.25}, "etchloop_hv__tie_1": {"ratio": 1.4}},
    }
    assert compare.bench_lines(report) == [
        f"{INV}_delay_ratio = 0.9300",
        f"{INV}_energy_ratio = 1.0500",
        f"{INV}_area_ratio = 1.0000",
        f"{AND2}_delay_ratio = 1.4000",
        f"{AND2}_energy_ratio = 2.0000",
        f"{AND2}_area_ratio = 1.2500",
        f"{AND2}_x_delay_ratio = 1.1000",
        f"{AND2}_x_n_delay_ratio = 1.4000",
        "etchloop_hv__tie_1_area_ratio = 1.4000",
    ]


def test_corner_ratios_set_each_rail_against_its_own_kit_cell_and_the_energy_against_both():
    def bench(delays, energy):
        return {"arcs": {"a_b1": {}, "b_a1": {}}, "delay_ps": delays, "energy_fj": energy}

    figures = {
        AND2: {name: bench({"X": 300.0, "X_N": 240.0}, 500.0) for name in compare.BENCHES},
        "sky130_fd_sc_hvl__and2_1": {name: bench({"X": 200.0}, 100.0) for name in compare.BENCHES},
        "sky130_fd_sc_hvl__nand2_1": {name: bench({"Y": 120.0}, 150.0) for name in compare.BENCHES},
    }
    found = compare.corner_ratios(AND2, figures)["chain"]
    assert found["rail_delay"] == {"X": pytest.approx(1.5), "X_N": pytest.approx(2.0)}
    assert found["energy"] == pytest.approx(2.0)
    figures["sky130_fd_sc_hvl__nand2_1"]["chain"]["arcs"] = {"a_b1": {}}
    with pytest.raises(CompareError, match="different arcs"):
        compare.corner_ratios(AND2, figures)


# the deck

def deck_of(name, arc_label, bench):
    part = part_of(name)
    case = next(case for case in compare.cases(part.logic) if case.label(part.logic) == arc_label)
    deck = compare.Deck(TT)
    deck.sources()
    getattr(deck, bench)(part, case)
    return deck


def instances(deck):
    return [line.split() for line in deck.lines if line.startswith("xc")]


def test_dcvsl_chain_passes_both_rails_to_the_next_pair():
    deck = deck_of(AND2, "a_b1", "chain")
    ports = netlist_of(AND2).ports
    stages = [dict(zip(ports, words[1:-1])) for words in instances(deck)]
    assert len(stages) == compare.STAGES
    assert (stages[0]["A"], stages[0]["A_N"]) == ("ramp", "ramp_n")
    for before, after in zip(stages, stages[1:]):
        assert (after["A"], after["A_N"]) == (before["X"], before["X_N"])
        assert (after["B"], after["B_N"]) == ("high", "0")
    supplies = [stage["VPWR"] for stage in stages]
    assert supplies[compare.MEASURED_STAGE - 1] == f"supply_c{compare.MEASURED_STAGE}"
    assert set(supplies) - {supplies[compare.MEASURED_STAGE - 1]} == {"rail"}
    assert all(line.endswith(" 2e-15") for line in deck.lines if line.startswith("cc"))


def test_inverting_dcvsl_output_is_timed_from_the_complement():
    # with B at 1 the XOR2's X falls as A rises, so it follows A_N; in the
    # fourth stage of the chain A_N is the third stage's X_N
    deck = deck_of(XOR2, "a_b1", "chain")
    probe = deck.probes[0]
    assert probe.outputs == {"X": +1, "X_N": -1}
    timed = {line.split()[2]: line for line in deck.control if "_d1 " in line}
    assert "trig v(c3_x_n) val=1.65 rise=1 targ v(c4_x) val=1.65 rise=1" in timed["c4_x_d1"]
    assert "trig v(c3_x) val=1.65 fall=1 targ v(c4_x_n) val=1.65 fall=1" in timed["c4_x_n_d1"]


def test_kit_cell_is_timed_from_its_one_input_in_either_sense():
    deck = deck_of("etchloop_hv__inv_1", "a", "datasheet")
    timed = [line for line in deck.control if "_d" in line.split()[2]]
    assert timed == [
        "meas tran c1_y_d1 trig v(ramp) val=1.65 rise=1 targ v(c1_y) val=1.65 fall=1",
        "meas tran c1_y_d2 trig v(ramp) val=1.65 fall=1 targ v(c1_y) val=1.65 rise=1",
    ]


def test_kit_cells_take_the_rail_functions():
    logic = {item.label: item.logic for item in compare.kit_parts([AND2, XOR2], ROOT)}
    assert logic["sky130_fd_sc_hvl__nand2_1"].functions == {"Y": "!(A&B)"}
    assert logic["sky130_fd_sc_hvl__xnor2_1"].functions == {"Y": "!(A^B)"}
    assert [case.label(logic["sky130_fd_sc_hvl__xor2_1"]) for case in compare.cases(logic["sky130_fd_sc_hvl__xor2_1"])] == ["a_b0", "a_b1", "b_a0", "b_a1"]
    assert [case.label(logic["sky130_fd_sc_hvl__and2_1"]) for case in compare.cases(logic["sky130_fd_sc_hvl__and2_1"])] == ["a_b1", "b_a1"]


# reading a run

def synthetic(deck, **changes):
    """Figures of a well-behaved run of `deck`: 100 ps delays, outputs at their rails, 100 fC drawn in each window and 1 uA in each state."""
    found = {}
    for probe in deck.probes:
        for output, first in probe.outputs.items():
            stem = f"{probe.copy}_{output.lower()}"
            found[f"{stem}_d1"] = found[f"{stem}_d2"] = 100e-12
            found[f"{stem}_v1"] = deck.vdd if first > 0 else 0.0
            found[f"{stem}_v2"] = 0.0 if first > 0 else deck.vdd
        for event in (1, 2):
            found[f"{probe.copy}_q{event}"] = -100e-15
            found[f"{probe.copy}_k{event}"] = -1e-6
    found.update(changes)
    return found


def test_energy_is_the_charge_less_leakage_times_vdd_by_hand():
    deck = deck_of(INV, "a", "datasheet")
    # each window draws 100 fC, and 1 uA of leakage over its 6 ns is 6 fC:
    # 2 x 94 fC x 3.3 V
    found = compare.results(deck, synthetic(deck))[INV]["datasheet"]
    assert found["energy_fj"] == pytest.approx(2 * 94 * 3.3)
    assert found["delay_ps"]["Y"] == pytest.approx(100.0)


def test_output_off_its_rail_fails():
    deck = deck_of(INV, "a", "datasheet")
    with pytest.raises(CompareError, match="not at its rail"):
        compare.results(deck, synthetic(deck, c1_y_v1=0.1))


def test_negative_delay_fails():
    deck = deck_of(INV, "a", "datasheet")
    with pytest.raises(CompareError, match="not positive"):
        compare.results(deck, synthetic(deck, c1_y_d2=-5e-12))


def test_energy_that_is_not_positive_fails():
    deck = deck_of(INV, "a", "datasheet")
    with pytest.raises(CompareError, match="not a positive energy"):
        compare.results(deck, synthetic(deck, c1_q1=0.0, c1_k1=0.0, c1_q2=0.0, c1_k2=0.0))


def test_garbled_ngspice_figure_fails():
    with pytest.raises(CompareError, match="garbled"):
        compare.read_figures("c1_y_d1 = 1.2e-10\nc1_y_d2 = nan\n", ["c1_y_d1", "c1_y_d2"])


def test_unprinted_figure_fails():
    with pytest.raises(CompareError, match="no value for 1 of 2"):
        compare.read_figures("c1_y_d1 = 1.2e-10\n", ["c1_y_d1", "c1_y_d2"])


def test_unasked_figure_fails():
    with pytest.raises(CompareError, match="does not ask for"):
        compare.read_figures("c1_y_d1 = 1.2e-10\nc9_y_d1 = 1e-10\n", ["c1_y_d1"])


# inputs that must fail

def kit_root(tmp_path, kit, file=None):
    """A project root holding a copy of the kit's fixtures, with one kit netlist replaced or taken away."""
    shutil.copytree(ROOT / "tests" / "fixtures" / "sky130_fd_sc_hvl", tmp_path / "tests" / "fixtures" / "sky130_fd_sc_hvl")
    netlist, _ = compare.kit_paths(kit, tmp_path)
    if file is None:
        netlist.unlink()
    else:
        shutil.copy(file, netlist)
    return tmp_path


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="netlist .*sky130_fd_sc_hvl__nand2_1.spice is missing"):
        compare.kit_parts([AND2], kit_root(tmp_path, "nand2_1"))


def test_garbled_kit_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="line 4 is not understood"):
        compare.kit_parts([AND2], kit_root(tmp_path, "nand2_1", CASES / "garbled_nand2_1.spice"))


def test_kit_netlist_without_a_port_fails(tmp_path):
    with pytest.raises(CompareError, match="lacks B"):
        compare.kit_parts([AND2], kit_root(tmp_path, "nand2_1", CASES / "nand2_1_without_b.spice"))


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    assert compare.main(["--root", str(tmp_path), "--cells", INV]) == 1
    assert "extracted netlist" in capsys.readouterr().err


def test_netlist_without_the_cell_fails():
    with pytest.raises(CompareError, match=f"has no .subckt {AND2}"):
        compare.etchloop_part(AND2, ROOT / "cells" / f"{INV}.spice")


def test_empty_netlist_text_fails():
    with pytest.raises(CompareError, match="empty"):
        compare.etchloop_part(INV, "\n")


def test_candidate_under_a_name_of_its_own_is_read_from_text():
    text = (ROOT / "cells" / f"{INV}.spice").read_text().replace(INV, "candidate_7")
    found = compare.etchloop_part(INV, text, label="candidate_7", subckt="candidate_7")
    assert (found.label, found.logic.name, found.subcircuit.name) == ("candidate_7", INV, "candidate_7")


def test_kit_lef_area_is_the_macro_size_not_the_site():
    assert compare.lef_area(ROOT / "tests" / "fixtures" / "sky130_fd_sc_hvl" / "inv_1" / "sky130_fd_sc_hvl__inv_1.lef", KIT_INV) == pytest.approx(1.44 * 4.07)
    assert compare.lef_area(CASES / "site_first.lef", "sky130_fd_sc_hvl__nand2_1") == pytest.approx(2.40 * 4.07)


@pytest.mark.parametrize(
    "case, says",
    [
        ("no_macro.lef", "has no MACRO"),
        ("garbled_size.lef", "not two numbers"),
        ("two_sizes.lef", "2 SIZE lines"),
        ("double_row.lef", "not the row's 4.07 um"),
        ("absent.lef", "is missing"),
    ],
)
def test_garbled_lef_fails(case, says):
    with pytest.raises(CompareError, match=says):
        compare.lef_area(CASES / case, KIT_INV)


def test_unknown_cell_fails():
    with pytest.raises(CompareError, match="not a compared cell"):
        compare.describe("etchloop_hv__tap_1")


# the results document

def test_results_sections_name_the_run_in_every_figure_table(runs):
    text = compare.sections(runs["report"], "python -m etchloop.compare --rst build/compare/samebench.rst", "abc1234")
    titles = [line for line in text.splitlines() if line.startswith(".. list-table::")]
    figures = [title for title in titles if "Compared cells" not in title]
    assert len(figures) == 7
    assert all("``python -m etchloop.compare --rst build/compare/samebench.rst`` at commit abc1234" in title for title in figures)
    said = " ".join(text.split())
    assert "carry no wiring, so the kit's figures are its pre-layout ones and never flatter etchloop" in said
    assert "extracted layouts" in said
