import math
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from etchloop import sizing
from etchloop.sizing import Candidate, Outcome, SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
INV = "etchloop_hv__inv_1"
AXES = ("tree_a", "tree_b", "load", "inverter_n", "inverter_p")


def candidate(cell=XOR2, widths=(0.85, 0.85, 0.42, 0.75, 0.88)):
    return Candidate(cell, tuple(zip(AXES, widths)))


def result(delay, energy, area, margin=2.0, switching=True, widths=(0.85, 0.85, 0.42, 0.75, 0.88)):
    found = Outcome(candidate(widths=widths), delay, energy, area)
    found.margin, found.switching, found.switch_margin_v = margin, switching, 0.2
    return found


# the choice rule

def test_p_wins_over_q_in_both_orders():
    table = sizing.read_table(CASES / "finding16.csv")
    p = table[0]
    assert (p.delay, p.energy, p.area) == (0.95, 1.41, 1.25)
    assert sizing.choose(table) is p
    assert sizing.choose(list(reversed(table))) is p


def test_fewer_misses_rank_first_then_the_largest_miss_then_the_product():
    one_miss = result(0.5, 0.5, 1.3)
    none_missed = result(0.99, 0.99, 0.99)
    assert sizing.choose([one_miss, none_missed]) is none_missed
    assert sizing.choose([none_missed, one_miss]) is none_missed
    smaller_miss = result(0.9, 1.2, 1.25)
    larger_miss = result(0.5, 1.3, 1.25)
    assert sizing.choose([larger_miss, smaller_miss]) is smaller_miss
    assert sizing.choose([smaller_miss, larger_miss]) is smaller_miss
    lower_product = result(0.8, 0.9, 1.25)
    higher_product = result(0.9, 0.9, 1.25)
    assert sizing.choose([higher_product, lower_product]) is lower_product
    assert sizing.choose([lower_product, higher_product]) is lower_product


def test_a_ratio_of_exactly_one_misses_the_kit():
    level = result(0.9, 0.9, 1.0)
    under = result(0.95, 0.95, 0.9999)
    assert sizing.rank_key(level)[0] == 1
    assert sizing.choose([level, under]) is under


def test_of_two_that_rank_alike_the_first_wins():
    first, second = result(0.9, 0.9, 0.9), result(0.9, 0.9, 0.9, widths=(0.72, 0.85, 0.42, 0.75, 0.88))
    assert sizing.choose([first, second]) is first
    assert sizing.choose([second, first]) is second


# the constraints

def test_a_margin_just_under_the_limit_is_rejected_and_one_at_it_kept():
    assert not sizing.kept(result(0.9, 0.9, 0.9, margin=1.4999))
    assert sizing.kept(result(0.9, 0.9, 0.9, margin=1.5))
    under, at = result(0.5, 0.5, 0.5, margin=1.4999), result(0.9, 0.9, 0.9, margin=1.5)
    assert sizing.choose([under, at]) is at
    assert sizing.choose([at, under]) is at


def test_a_candidate_that_does_not_switch_at_fs_is_rejected():
    assert not sizing.kept(result(0.9, 0.9, 0.9, switching=False))


def test_the_inverter_is_bound_by_neither_constraint():
    assert sizing.kept(Outcome(Candidate(INV, (("n", 0.75), ("p", 1.05))), 1.2, 1.1, 1.0))


def test_a_candidate_not_measured_at_fs_cannot_be_judged():
    with pytest.raises(SizingError, match="not measured at fs"):
        sizing.kept(Outcome(candidate(), 0.9, 0.9, 0.9))


def test_no_candidate_kept_fails_and_names_the_best_margin():
    with pytest.raises(SizingError, match="best ratio margin found is 1.4500"):
        sizing.choose([result(0.9, 0.9, 0.9, margin=1.2), result(0.9, 0.9, 0.9, margin=1.45)])


def test_the_committed_table_keeps_the_margin():
    # the best raw score of this table has a margin of 1.4213, and the
    # candidate at 1.4990 is the next; the loop must pass over both
    table = sizing.read_table(CASES / "margin.csv")
    best_raw = min(table, key=lambda item: sizing.rank_key(item))
    assert best_raw.margin < sizing.MARGIN
    chosen = sizing.choose(table)
    assert chosen.margin >= sizing.MARGIN
    assert chosen.candidate == candidate(widths=(0.72, 0.72, 0.42, 0.55, 0.7))


# committed tables

def test_a_table_written_reads_back(tmp_path):
    table = sizing.read_table(CASES / "margin.csv")
    for item in table:
        item.details = {"area_um2": 39.072}
    sizing.write_table(tmp_path / "table.csv", table)
    again = sizing.read_table(tmp_path / "table.csv")
    assert [item.candidate for item in again] == [item.candidate for item in table]
    assert [(item.ratios(), item.margin, item.switching) for item in again] == [(item.ratios(), item.margin, item.switching) for item in table]
    assert sizing.choose(again).candidate == sizing.choose(table).candidate


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.read_table(tmp_path / "absent.csv")
    with pytest.raises(SizingError, match="not a number"):
        sizing.read_table(CASES / "garbled.csv")
    with pytest.raises(SizingError, match="fewer fields"):
        sizing.read_table(CASES / "short.csv")
    header_only = tmp_path / "empty.csv"
    header_only.write_text((CASES / "margin.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(SizingError, match="no candidate"):
        sizing.read_table(header_only)
    no_margin = tmp_path / "no_margin.csv"
    no_margin.write_text((CASES / "margin.csv").read_text().replace(",margin,", ",least,", 1))
    with pytest.raises(SizingError, match="lacks the columns margin"):
        sizing.read_table(no_margin)


# the grid

def test_every_dcvsl_grid_has_three_values_an_axis_and_150_candidates():
    for cell in (AND2, XOR2):
        assert all(len(values) >= 3 for values in sizing.GRID[cell].values())
        assert len(sizing.grid(cell)) >= 150
    assert all(len(values) >= 3 for values in sizing.GRID[INV].values())


def test_the_committed_sizes_lie_on_the_grid():
    table = tomllib.loads((ROOT / sizing.SIZES).read_text())
    for cell in sizing.GRID:
        assert sizing.locate(cell, table) in sizing.grid(cell)


def test_sizes_off_the_grid_or_of_another_length_fail():
    table = tomllib.loads((ROOT / sizing.SIZES).read_text())
    table[XOR2]["load"] = {"w": 0.45, "l": 0.5}
    with pytest.raises(SizingError, match="not on the grid"):
        sizing.locate(XOR2, table)
    table[XOR2]["load"] = {"w": 0.42, "l": 0.6}
    with pytest.raises(SizingError, match="length"):
        sizing.locate(XOR2, table)


def test_neighbours_step_once_along_each_axis():
    middle = candidate(widths=(0.72, 0.72, 0.5, 0.75, 0.88))
    assert len(sizing.neighbours(middle)) == 10
    corner = candidate(widths=(0.6, 0.85, 0.42, 0.55, 1.05))
    found = sizing.neighbours(corner)
    assert len(found) == 5
    assert candidate(widths=(0.72, 0.85, 0.42, 0.55, 1.05)) in found
    assert all(sum(a != b for a, b in zip(item.widths, corner.widths)) == 1 for item in found)


def test_the_sizes_file_round_trips():
    table = tomllib.loads((ROOT / sizing.SIZES).read_text())
    chosen = candidate(widths=(0.6, 0.72, 0.5, 0.55, 0.7))
    written = tomllib.loads(sizing.sizes_text(table, [chosen]))
    assert written[XOR2] == chosen.sizes()
    assert {cell: sizes for cell, sizes in written.items() if cell != XOR2} == {cell: sizes for cell, sizes in table.items() if cell != XOR2}


# figures

def test_the_area_ratio_against_a_hand_calculation():
    # dxor2_1 takes 20 sites of 0.48 um on the 4.07 um row, xor2_1 and xnor2_1 each 21.4896 um2
    assert math.isclose(20 * 0.48 * 4.07 / sizing.kit_area(XOR2, ROOT), 39.072 / (2 * 21.4896), rel_tol=1e-9)


def test_the_choice_agrees_with_its_committed_row_to_one_percent(tmp_path):
    report = tmp_path / sizing.REPORTS
    report.mkdir(parents=True)
    shutil.copy(CASES / "margin.csv", report / f"{XOR2}.csv")
    now = sizing.read_table(CASES / "margin.csv")[1]
    now.delay = 0.98 * 1.0099
    assert sizing.agreement(tmp_path, now) == []
    now.delay = 0.98 * 1.0101
    assert len(sizing.agreement(tmp_path, now)) == 1
    now.delay = 0.98 * (1 - 0.0101)
    assert len(sizing.agreement(tmp_path, now)) == 1


def test_a_candidate_without_figures_fails():
    prepared = sizing.Prepared(candidate(), "unused.spice", 39.072, {})
    with pytest.raises(SizingError, match="no figures"):
        sizing.outcome(prepared, {"tt": {}, "ss": {}}, 42.9792)


def test_fs_figures_take_the_least_over_the_points_in_either_order():
    low = {"label": {"margin": 1.6, "margin_case": "low", "switching": True, "switch_margin_v": 0.3, "switch_worst": "low"}}
    high = {"label": {"margin": 2.1, "margin_case": "high", "switching": False, "switch_margin_v": -0.1, "switch_worst": "high"}}
    for points in ([low, high], [high, low]):
        found = sizing.least_fs(points, "label")
        assert (found["margin"], found["margin_case"]) == (1.6, "low")
        assert (found["switch_margin_v"], found["switch_worst"], found["switching"]) == (-0.1, "high", False)
    with pytest.raises(SizingError):
        sizing.least_fs([], "label")


# finding 4: two candidates drawn and extracted at once

def test_two_candidates_at_once_each_give_their_own_netlist(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    first = candidate(widths=(0.6, 0.85, 0.42, 0.55, 0.7))
    second = candidate(widths=(0.85, 0.6, 0.6, 0.85, 1.05))
    with ProcessPoolExecutor(2) as executor:
        jobs = [executor.submit(sizing.prepare, ROOT, tmp_path / item.label, item) for item in (first, second)]
        prepared = [job.result() for job in jobs]
    texts = [Path(item.netlist).read_text() for item in prepared]
    assert [item.candidate for item in prepared] == [first, second]
    assert sizing.own_sizes(first, texts[0]) == []
    assert sizing.own_sizes(second, texts[1]) == []
    assert sizing.own_sizes(first, texts[1])
    assert sizing.own_sizes(second, texts[0])
    assert prepared[0].netlist != prepared[1].netlist
    for item in prepared:
        sites = item.area_um2 / (0.48 * 4.07)
        assert sites == pytest.approx(round(sites), abs=1e-6)


# the document

def run_record(folder, text):
    (folder / sizing.REPORTS).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "margin.csv", folder / sizing.REPORTS / f"{XOR2}.csv")
    (folder / sizing.RUN).write_text(text)
    (folder / "doc").mkdir(exist_ok=True)


def test_the_document_names_the_run_and_the_choice(tmp_path):
    run_record(tmp_path, f'revision = "abc1234"\nworkers = 7\ncores = 8\nminutes = 21.5\ncells = ["{XOR2}"]\n')
    sizing.document(tmp_path)
    text = (tmp_path / sizing.DOCUMENT).read_text()
    assert "``make size`` at abc1234, with 7 workers on a machine of 8 cores" in text
    assert "evaluated 5 candidates in 21.5 minutes" in text
    assert "0.9800" in text and "1.0500" in text


def test_a_missing_or_garbled_run_record_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.document(tmp_path)
    run_record(tmp_path, 'revision = "abc1234"\nworkers = 7\n')
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.document(tmp_path)
    run_record(tmp_path, "revision = abc1234\n")
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.document(tmp_path)
