import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from etchloop import characterise, spice
from etchloop.cells import dand2, dxor2
from etchloop.checks import ratio, switching
from etchloop.checks.switching import Result, Transition
from second_opinions import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switching"
EXTRACTED = ROOT / "build" / "extracted"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
MODULES = {AND2: dand2, XOR2: dxor2}

TT = characterise.Corner("tt", "tt", 3.3, 25)
FS = characterise.Corner("fs", "fs", 3.0, 125)

# the transition of the hand deck, tests/cases/switching/hand.spice, which
# reads the outputs at the bench's 5 ns and at 0.45 ns, while X is rising
# at about 8 V/ns, so that a shift of the bench's edges by a picosecond shows
HAND = Transition((("A", 0), ("B", 1)), (("A", 1), ("B", 1)))
EDGE = 0.45e-9
HAND_TOLERANCE = 2e-3


def header(folder, corner):
    path = folder / "header.spice"
    path.write_text(characterise.header(corner) + "\n")
    return path


def extracted(*names):
    paths = [EXTRACTED / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run signoff extract signoff/etchloop.toml first: {', '.join(missing)} missing"
    return "\n".join(path.read_text() for path in paths)


# the runs, each in its own folder, two at a time

def run_tt(folder, deadline=switching.DEADLINE):
    # the extracted cell beside a renamed copy, as the sizing loop hands in its candidates
    folder.mkdir()
    cells = ratio.subcircuits(extracted(AND2))
    cells["candidate_0"] = dataclasses.replace(cells[AND2], name="candidate_0")
    modules = {AND2: dand2, "candidate_0": dand2}
    text, plan = switching.deck([AND2, "candidate_0"], cells, header(folder, TT), TT.vdd, modules, deadline)
    found = spice.figures(spice.run(text, folder / "run"))
    return plan, found, switching.results(plan, found, TT.vdd)


def run_hand(folder):
    folder.mkdir()
    header(folder, TT)
    (folder / "cells.spice").write_text(extracted(AND2))
    return spice.figures(spice.run((CASES / "hand.spice").read_text(), folder))


def run_command(folder, netlist, corner, *cells):
    # as sign-off runs a command bench, from the project's root with its variables set
    folder.mkdir()
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header(folder, corner)),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_VDD=str(corner.vdd),
        SIGNOFF_TEMP=f"{corner.temp:g}",
    )
    return subprocess.run([sys.executable, "-m", "etchloop.checks.switching", *cells], cwd=ROOT, env=environment, capture_output=True, text=True)


def run_fs(folder):
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text(extracted(AND2, XOR2))
    return run_command(folder / "command", netlist, FS, AND2, XOR2)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switching")
    with ThreadPoolExecutor(max_workers=2) as executor:
        jobs = {
            "tt": executor.submit(run_tt, folder / "tt"),
            "edge": executor.submit(run_tt, folder / "edge", EDGE),
            "hand": executor.submit(run_hand, folder / "hand"),
            "fs": executor.submit(run_fs, folder / "fs"),
            "slow": executor.submit(run_command, folder / "slow", CASES / "slow.spice", TT, AND2),
        }
        found = {key: job.result() for key, job in jobs.items()}
    print()
    print(found["fs"].stdout)
    print(f"hand: {found['hand']}")
    for key in ("tt", "edge"):
        plan, levels, _ = found[key]
        print(f"bench {key}: {', '.join(f'{output} {levels[figure]}' for output, (figure, _) in dict(plan[AND2])[HAND].items())}")
    return found


# transitions and their order

@pytest.mark.parametrize("name, module", sorted(MODULES.items()))
def test_sequence_takes_every_ordered_pair_once_and_closes(name, module):
    order = switching.sequence(name, module)
    assert len(order) == 12
    assert sorted(order, key=Transition.label) == sorted(switching.transitions(name, module), key=Transition.label)
    assert len(set(order)) == len(order)
    for first, second in zip(order, order[1:]):
        assert first.after == second.before
    assert order[-1].after == order[0].before


def test_three_pairs_give_fifty_six_transitions_in_one_circuit():
    module = SimpleNamespace(
        INPUTS=["A", "A_N", "B", "B_N", "C", "C_N"],
        OUTPUTS=["X", "X_N"],
        PAIRS=[("A", "A_N"), ("B", "B_N"), ("C", "C_N")],
        FUNCTIONS={"X": "A^B^C", "X_N": "!(A^B^C)"},
    )
    order = switching.sequence("nokit_three", module)
    assert len(set(order)) == len(order) == 8 * 7
    assert all(first.after == second.before for first, second in zip(order, order[1:]))


def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("name", [AND2, XOR2])
def test_only_legal_states_are_driven_and_each_pair_moves_as_one(name):
    cells = ratio.subcircuits(extracted(name))
    text, plan = switching.deck([name], cells, Path("header.spice"), 3.3)
    sources = {line.split()[1]: pwl_points(line) for line in text.splitlines() if line.startswith("vin_")}
    assert set(sources) == {f"in_0_{pin.lower()}" for pin in MODULES[name].INPUTS}
    order = [transition for transition, _ in plan[name]]
    for true, complement in MODULES[name].PAIRS:
        rail, partner = sources[f"in_0_{true.lower()}"], sources[f"in_0_{complement.lower()}"]
        assert [time for time, _ in rail] == [time for time, _ in partner]
        for (_, level), (_, other) in zip(rail, partner):
            assert level + other == pytest.approx(3.3)
            assert level in (0.0, 3.3)
        # every transition: the old level at the ramp's start, the new one at its end
        for index, transition in enumerate(order):
            start, end = rail[1 + 2 * index], rail[2 + 2 * index]
            assert start[0] == pytest.approx(switching.START + index * switching.SLOT)
            assert end[0] - start[0] == pytest.approx(0.2e-9 / 0.6)
            assert start[1] == 3.3 * dict(transition.before)[true]
            assert end[1] == 3.3 * dict(transition.after)[true]


def test_each_output_is_read_five_ns_after_its_ramp_starts_on_a_10_ff_load():
    cells = ratio.subcircuits(extracted(AND2))
    text, plan = switching.deck([AND2], cells, Path("header.spice"), 3.3)
    reads = dict(re.findall(r"^meas tran (\S+) find v\(\S+\) at=(\S+)$", text, re.MULTILINE))
    for index, (transition, figures) in enumerate(plan[AND2]):
        for output, (figure, level) in figures.items():
            assert float(reads[figure]) == pytest.approx(switching.START + index * switching.SLOT + 5e-9)
            high = dict(transition.after) == {"A": 1, "B": 1}
            assert level == (high if output == "X" else not high)
    assert re.search(r"^cload_0_x out_0_x 0 1e-14$", text, re.MULTILINE)
    assert re.search(r"^cload_0_x_n out_0_x_n 0 1e-14$", text, re.MULTILINE)


def test_cells_of_one_module_share_their_sources():
    cells = ratio.subcircuits(extracted(AND2))
    names = [f"candidate_{index}" for index in range(3)]
    for name in names:
        cells[name] = dataclasses.replace(cells[AND2], name=name)
    text, plan = switching.deck(names, cells, Path("header.spice"), 3.3, dict.fromkeys(names, dand2))
    assert sum(line.startswith("vin_") for line in text.splitlines()) == 4
    assert set(plan) == set(names)


# judging

@pytest.mark.parametrize("level, volts, passes", [(1, 2.97 - 1e-4, False), (1, 2.97 + 1e-4, True), (0, 0.33 + 1e-4, False), (0, 0.33 - 1e-4, True)])
def test_bound_is_ten_percent_of_vdd_from_the_rail(level, volts, passes):
    margin = switching.inside(volts, level, 3.3)
    assert margin == pytest.approx(1e-4 if passes else -1e-4, abs=1e-9)


FIRST = Transition((("A", 1), ("B", 1)), (("A", 1), ("B", 0)))
SECOND = Transition((("A", 1), ("B", 0)), (("A", 1), ("B", 1)))


def plan_of(*transitions):
    readings = []
    for index, transition in enumerate(transitions):
        readings.append((transition, {"X": (f"x_{index}", 1), "X_N": (f"x_n_{index}", 0)}))
    return {AND2: readings}


def test_output_just_outside_the_bound_fails_the_cell():
    found = {"x_0": 2.97 - 1e-4, "x_n_0": 0.0}
    result = switching.results(plan_of(FIRST), found, 3.3)[AND2]
    assert not result.ok and result.output == "X"
    assert f"{AND2}_fs_switch_ok = 0" in switching.report([AND2], {AND2: result})


def test_output_just_inside_the_bound_passes_the_cell():
    found = {"x_0": 2.97 + 1e-4, "x_n_0": 0.33 - 2e-4}
    result = switching.results(plan_of(FIRST), found, 3.3)[AND2]
    assert result.ok and result.margin_v == pytest.approx(1e-4)
    assert f"{AND2}_fs_switch_ok = 1" in switching.report([AND2], {AND2: result})


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worst_transition_is_the_lower_in_either_order(order):
    levels = {FIRST: 3.1, SECOND: 3.2}
    found = {}
    for index, transition in enumerate(order):
        found[f"x_{index}"], found[f"x_n_{index}"] = levels[transition], 0.0
    result = switching.results(plan_of(*order), found, 3.3)[AND2]
    assert result.worst == FIRST
    assert result.margin_v == pytest.approx(0.13)
    assert f"{AND2} worst at A 1 B 1 to A 1 B 0, X" in switching.report([AND2], {AND2: result})


@pytest.mark.parametrize("x, x_n, output", [(3.2, 0.2, "X_N"), (3.1, 0.05, "X")])
def test_worst_output_is_the_further_from_its_rail_in_either_order(x, x_n, output):
    result = switching.results(plan_of(FIRST), {"x_0": x, "x_n_0": x_n}, 3.3)[AND2]
    assert result.output == output


def test_worst_of_margins_in_either_order():
    assert switching.worst({FIRST: 0.2, SECOND: -0.1}) == (SECOND, -0.1)
    assert switching.worst({SECOND: -0.1, FIRST: 0.2}) == (SECOND, -0.1)


def test_report_gives_each_transition_the_margin_and_the_flag():
    margins = {FIRST: 0.3, SECOND: 0.25}
    lines = switching.report([AND2], {AND2: Result(True, 0.25, SECOND, "X", margins)})
    assert lines == [
        f"{AND2}_a1_b1_to_a1_b0_margin_v = 0.3",
        f"{AND2}_a1_b0_to_a1_b1_margin_v = 0.25",
        f"{AND2}_switch_margin_v = 0.25",
        f"{AND2}_fs_switch_ok = 1",
        f"{AND2} worst at A 1 B 0 to A 1 B 1, X",
    ]


# against the hand deck, and the cells as drawn

@pytest.mark.parametrize("run, suffix", [("tt", ""), ("edge", "_edge")])
def test_bench_reads_the_hand_decks_levels(runs, run, suffix):
    plan, found, _ = runs[run]
    readings = dict(plan[AND2])
    assert HAND in readings
    for output in ("X", "X_N"):
        figure, _ = readings[HAND][output]
        assert found[figure] == pytest.approx(runs["hand"][f"hand_{output.lower()}{suffix}"], abs=HAND_TOLERANCE), output


def test_hand_deck_reads_x_high_at_5_ns_and_mid_edge_at_0_45_ns(runs):
    hand = runs["hand"]
    assert hand["hand_x"] > 0.9 * TT.vdd and hand["hand_x_n"] < 0.1 * TT.vdd
    assert 0.1 * TT.vdd < hand["hand_x_edge"] < 0.9 * TT.vdd


def test_hand_transition_sits_mid_sequence_between_edges_of_x():
    order = switching.sequence(AND2, dand2)
    index = order.index(HAND)
    assert 0 < index < len(order) - 1
    # X is low before this slot's edge and falls again in the next one, so a reading at the wrong slot finds 0 V
    assert switching.expected(AND2, dand2, order[index - 1].after)["X"] == 0
    assert switching.expected(AND2, dand2, order[index + 1].after)["X"] == 0


def test_renamed_copy_gives_the_cells_own_result(runs):
    _, _, judged = runs["tt"]
    assert judged["candidate_0"].margins == pytest.approx(judged[AND2].margins, abs=1e-9)
    assert judged[AND2].ok


def test_extracted_cells_switch_at_fs_125_c_3_v(runs):
    done = runs["fs"]
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name in (AND2, XOR2):
        assert found[f"{name}_fs_switch_ok"] == 1
        assert found[f"{name}_switch_margin_v"] > 0
        assert len([key for key in found if key.startswith(f"{name}_a")]) == 12


def test_slow_cell_prints_a_zero_and_exits_cleanly(runs):
    done = runs["slow"]
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found[f"{AND2}_fs_switch_ok"] == 0
    assert found[f"{AND2}_switch_margin_v"] < 0
    worst = next(line for line in done.stdout.splitlines() if " worst at " in line)
    assert worst.startswith(f"{AND2} worst at A 1 B 1 to ") and worst.endswith(", X")


# inputs that must fail

def bench(folder, netlist, *cells, vdd="3.3"):
    folder.mkdir(exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"{spice.library('tt')}\n.temp 25\n")
    return switching.main([*cells, "--header", str(path), "--netlist", str(netlist), "--folder", str(folder / "run"), "--vdd", vdd])


def failure(capsys, code):
    assert code == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("switching bench: ")
    return err


def test_missing_netlist_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, tmp_path / "cells.spice", AND2))
    assert "netlist" in err and "is missing" in err


def test_garbled_netlist_fails(tmp_path, capsys):
    err = failure(capsys, bench(tmp_path, CASES / "garbled.spice", AND2))
    assert "line 2 is not understood (.subckt without a name)" in err


def test_missing_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = switching.main([AND2, "--netlist", str(CASES / "slow.spice"), "--folder", str(tmp_path), "--vdd", "3.3"])
    assert "SIGNOFF_HEADER is not set" in failure(capsys, code)


def test_header_that_is_not_there_fails(tmp_path, capsys):
    code = switching.main([AND2, "--header", str(tmp_path / "header.spice"), "--netlist", str(CASES / "slow.spice"), "--folder", str(tmp_path), "--vdd", "3.3"])
    assert "is missing" in failure(capsys, code)


@pytest.mark.parametrize("vdd", ["3.3V", "nan", "0", "-3.3"])
def test_supply_that_is_no_voltage_fails(tmp_path, capsys, vdd):
    assert "not a positive number" in failure(capsys, bench(tmp_path, CASES / "slow.spice", AND2, vdd=vdd))


def test_missing_cell_fails(tmp_path, capsys):
    assert f"no .subckt {XOR2}" in failure(capsys, bench(tmp_path, CASES / "slow.spice", AND2, XOR2))


def test_cell_that_is_not_dcvsl_fails(tmp_path, capsys):
    assert "not a DCVSL cell" in failure(capsys, bench(tmp_path, CASES / "slow.spice", "etchloop_hv__inv_1"))


def test_cell_without_a_module_fails():
    cells = ratio.subcircuits((CASES / "slow.spice").read_text())
    with pytest.raises(ratio.BenchError, match="has no cell module"):
        switching.deck([AND2], cells, Path("header.spice"), 3.3, modules={})


def test_cell_without_an_output_port_fails(tmp_path, capsys):
    text = (CASES / "slow.spice").read_text().replace("VPWR X X_N\n", "VPWR X\n", 1)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert "lacks the ports X_N" in failure(capsys, bench(tmp_path, path, AND2))


def test_ngspice_error_fails(tmp_path, capsys):
    text = (CASES / "slow.spice").read_text().replace("VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.05", "VPB nokit_pfet w=1.05")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert "ngspice failed" in failure(capsys, bench(tmp_path, path, AND2))


def test_ngspice_run_that_prints_no_figure_fails(tmp_path, capsys, monkeypatch):
    # ngspice ran and said nothing of the outputs
    monkeypatch.setattr(spice, "run", lambda deck, folder: "Circuit: * switching bench\nngspice-45 done\n")
    err = failure(capsys, bench(tmp_path, CASES / "slow.spice", AND2))
    assert "no figure 'level_0_0_x'" in err


def test_unprinted_level_fails():
    found = spice.Figures(x_0=3.3)
    with pytest.raises(ratio.BenchError, match="x_n_0"):
        switching.results(plan_of(FIRST), found, 3.3)


def test_figure_that_is_no_number_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "level_0_0_x = nan\n")
    assert "ngspice output" in failure(capsys, bench(tmp_path, CASES / "slow.spice", AND2))


@pytest.mark.parametrize("deadline", [0.0, switching.SLOT])
def test_deadline_outside_the_slot_fails(deadline):
    cells = ratio.subcircuits((CASES / "slow.spice").read_text())
    with pytest.raises(ratio.BenchError, match="outside the slot"):
        switching.deck([AND2], cells, Path("header.spice"), 3.3, deadline=deadline)


def test_no_cell_fails():
    with pytest.raises(ratio.BenchError, match="no cell"):
        switching.deck([], {}, Path("header.spice"), 3.3)


def test_pairs_that_miss_an_input_fail():
    module = SimpleNamespace(INPUTS=["A", "A_N", "B"], OUTPUTS=["X"], PAIRS=[("A", "A_N")], FUNCTIONS={"X": "A"})
    with pytest.raises(ratio.BenchError, match="do not cover the inputs"):
        switching.sequence("nokit_cell", module)
