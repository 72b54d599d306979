import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etchloop import characterise, spice
from etchloop.characterise import Case, CharacteriseError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
INV = "etchloop_hv__inv_1"
AND2 = "etchloop_hv__dand2_1"
XOR2 = "etchloop_hv__dxor2_1"
TIE = "etchloop_hv__tie_1"
TAP = "etchloop_hv__tap_1"
TT = characterise.Corner("tt", "tt", 3.3, 25.0)


def cell(name):
    return characterise.describe(name, ROOT / "cells" / f"{name}.lef")


# corners and model sections

def test_corners_of_the_locked_limits_name_the_three_libraries():
    corners = characterise.read_corners(ROOT / "signoff" / "etchloop.limits.toml")
    assert [corner.library for corner in corners] == [
        "etchloop_hv__tt_025C_3v30",
        "etchloop_hv__ss_100C_3v00",
        "etchloop_hv__fs_125C_3v00",
    ]
    assert [corner.section for corner in corners] == ["tt", "ss", "fs"]


def test_missing_corner_list_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="is missing"):
        characterise.read_corners(tmp_path / "limits.toml")


def test_deck_sets_gmin_below_the_leakage_of_the_devices():
    text, _ = characterise.deck(cell(INV), TT, ROOT / "cells" / f"{INV}.spice")
    assert ".option gmin=1e-15" in text.splitlines()


# cases and conditions

def test_each_pair_switches_only_where_an_output_follows_it():
    assert characterise.cases(cell(AND2)) == [Case(0, (0, 1)), Case(1, (1, 0))]
    assert len(characterise.cases(cell(XOR2))) == 4
    assert characterise.cases(cell(INV)) == [Case(0, (0,))]


def test_xor_sense_is_chosen_by_the_other_pair():
    xor = cell(XOR2)
    assert characterise.when(xor, 0, [(0, 1)]) == "B"
    assert characterise.when(xor, 0, [(0, 0)]) == "!B"
    assert characterise.when(xor, 1, [(1, 0)]) == "A"
    assert characterise.when(xor, 0, [(0, 0), (0, 1)]) is None


def uniform_points(cell_, delay=0.3, slew=0.2, energy=0.05):
    """A point for every case, output, edge, slew and load, each value a little apart."""
    found = {}
    for number, case in enumerate(characterise.cases(cell_)):
        for output in cell_.outputs:
            for event in characterise.EVENTS:
                for index in range(len(characterise.SLEWS)):
                    for load in range(len(characterise.LOADS)):
                        step = 0.001 * (index * len(characterise.LOADS) + load) + 0.1 * number
                        found[case, output, event, index, load] = Point(delay + step, slew + step, energy + step)
    return found


def test_complement_arcs_have_the_opposite_sense_and_the_same_tables():
    and2 = cell(AND2)
    made = characterise.arcs(and2, uniform_points(and2))
    by_key = {(arc.output, arc.related): arc for arc in made}
    assert len(made) == 8
    assert by_key["X", "A"].sense == 1 and by_key["X", "A_N"].sense == -1
    assert by_key["X_N", "B"].sense == -1 and by_key["X_N", "B_N"].sense == 1
    assert by_key["X", "A_N"].rise is by_key["X", "A"].rise
    assert all(arc.when is None for arc in made)


def test_xor_has_a_group_for_each_sense_with_its_condition():
    xor = cell(XOR2)
    made = characterise.arcs(xor, uniform_points(xor))
    found = {(arc.output, arc.related, arc.when): arc.sense for arc in made}
    assert len(made) == 16
    assert found["X", "A", "!B"] == 1 and found["X", "A", "B"] == -1
    assert found["X", "A_N", "!B"] == -1 and found["X", "A_N", "B"] == 1
    assert found["X_N", "B", "A"] == 1 and found["X_N", "B", "!A"] == -1


# the slowest side state

@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_slowest_side_state_is_the_larger_delay_in_either_order(order):
    delays = {"b0": [[0.30, 0.41]], "b1": [[0.32, 0.40]]}
    picked = characterise.slowest({state: delays[state] for state in order})
    assert picked == [["b1", "b0"]]


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_slowest_side_state_carries_its_own_slew_and_energy(order):
    first, second = Case(0, (0, 0)), Case(0, (0, 1))
    found = {}
    for index in range(len(characterise.SLEWS)):
        for load in range(len(characterise.LOADS)):
            found[first, "X", "rise", index, load] = Point(0.5, 0.1, 0.01)
            found[second, "X", "rise", index, load] = Point(0.6, 0.05, 0.02)
    chosen = [first, second] if order == ("b0", "b1") else [second, first]
    rows = characterise.table(found, chosen, "X", "rise")
    assert {(point.delay, point.slew, point.energy) for row in rows for point in row} == {(0.6, 0.05, 0.02)}


def test_equal_delays_keep_the_first_state():
    assert characterise.slowest({"b1": [[0.3]], "b0": [[0.3]]}) == [["b1"]]


def test_no_side_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest({})


def test_side_states_with_tables_of_another_shape_fail():
    with pytest.raises(CharacteriseError, match="another shape"):
        characterise.slowest({"b0": [[0.3, 0.4]], "b1": [[0.3]]})


# maximum capacitance

def slew_tables(worst):
    """One table whose slews at each load are `worst` at the last slew and less elsewhere."""
    rows = []
    for index in range(len(characterise.SLEWS)):
        share = 1.0 if index == len(characterise.SLEWS) - 1 else 0.5
        rows.append([Point(0.1, slew * share, 0.0) for slew in worst])
    return [rows]


def test_max_capacitance_lies_where_the_slew_crosses_the_limit():
    limit = characterise.MAX_TRANSITION
    worst = [0.1, 0.2, 0.5, 1.0, 2.0, limit - 0.25, limit + 0.25]
    assert characterise.max_capacitance(slew_tables(worst)) == pytest.approx((characterise.LOADS[5] + characterise.LOADS[6]) / 2)


def test_max_capacitance_just_past_the_limit_at_a_grid_load():
    limit = characterise.MAX_TRANSITION
    worst = [0.1, 0.2, 0.5, 1.0, limit - 0.001, limit + 0.001, limit + 1.0]
    assert characterise.LOADS[4] < characterise.max_capacitance(slew_tables(worst)) < characterise.LOADS[5]


def test_max_capacitance_is_the_last_load_while_the_slew_stays_within_the_limit():
    worst = [0.1, 0.2, 0.5, 1.0, 2.0, 3.0, characterise.MAX_TRANSITION]
    assert characterise.max_capacitance(slew_tables(worst)) == characterise.LOADS[-1]


def test_output_past_the_limit_without_load_fails():
    worst = [characterise.MAX_TRANSITION + 0.001] * len(characterise.LOADS)
    with pytest.raises(CharacteriseError, match="at no load"):
        characterise.max_capacitance(slew_tables(worst))


def test_tie_output_that_does_not_move_fails():
    with pytest.raises(CharacteriseError, match="does not move"):
        characterise.tie_capacitance({"hi_free": 3.3, "hi_pulled": 3.3}, "HI")


def test_published_max_capacitance_stops_at_the_partner_load():
    and2 = cell(AND2)
    limit = characterise.MAX_TRANSITION
    worst = [0.1, 0.2, 0.5, 1.0, 2.0, limit - 0.25, limit + 0.25]
    tables = slew_tables(worst)
    made = [characterise.Arc(output, "A", 1, None, tables[0], tables[0]) for output in and2.outputs]
    crossing = (characterise.LOADS[5] + characterise.LOADS[6]) / 2
    below = {"X": crossing - 0.0001, "X_N": crossing + 0.0001}
    found = characterise.max_capacitances(and2, made, below)
    assert found["X"] == pytest.approx(crossing - 0.0001)
    assert found["X_N"] == pytest.approx(crossing)
    assert characterise.max_capacitances(and2, made, None) == {"X": pytest.approx(crossing), "X_N": pytest.approx(crossing)}


# the other output's load

PARTNER = {"X": 0.21, "X_N": 0.23}


def test_rising_copy_loads_the_partner_and_falling_copy_leaves_it_free():
    made = {copy.name: copy for copy in characterise.copies(cell(AND2), PARTNER)}
    assert len(made) == 2 * 2 * len(characterise.LOADS)
    load = characterise.LOADS[3]
    assert made[characterise.copy_of(0, "rise", 3)].loads == {"X": load, "X_N": 0.23}
    assert made[characterise.copy_of(1, "rise", 3)].loads == {"X_N": load, "X": 0.21}
    assert made[characterise.copy_of(0, "fall", 3)].loads == {"X": load}
    assert made[characterise.copy_of(1, "fall", 3)].loads == {"X_N": load}


def test_deck_carries_each_partner_load_on_the_rising_copies_only():
    text, _ = characterise.deck(cell(AND2), TT, ROOT / "cells" / f"{AND2}.spice", partner=PARTNER)
    lines = text.splitlines()
    assert "cg0rk3_x_n g0rk3_x_n 0 0.23p" in lines
    assert "cg1rk3_x g1rk3_x 0 0.21p" in lines
    assert not any(line.startswith(("cg0fk3_x_n ", "cg1fk3_x ")) for line in lines)
    unloaded, _ = characterise.deck(cell(AND2), TT, ROOT / "cells" / f"{AND2}.spice", indices=(6,))
    assert not any(line.startswith("cg0rk3_x_n ") for line in unloaded.splitlines())


def test_deck_without_a_partner_load_for_an_output_fails():
    with pytest.raises(CharacteriseError, match="no partner load for X_N"):
        characterise.deck(cell(AND2), TT, ROOT / "cells" / f"{AND2}.spice", partner={"X": 0.21})


def test_copy_makes_its_edge_whatever_the_sense():
    xor = cell(XOR2)
    inverting = Case(0, (0, 1))
    block, _ = characterise.transient(xor, inverting, 0, 0.6, 3.3)
    # X = A ^ B falls as A rises while B is high, so the copies in which X rises drive A down
    ramp, width = characterise.window(0.6)
    assert f"alter @vd0r_a[pulse] = {characterise.pulse(3.3, 0.0, ramp, width)}" in block
    assert f"alter @vd0r_a_n[pulse] = {characterise.pulse(0.0, 3.3, ramp, width)}" in block
    assert f"alter @vd0f_a[pulse] = {characterise.pulse(0.0, 3.3, ramp, width)}" in block
    assert f"alter @vd0r_b[pulse] = {characterise.pulse(3.3, 3.3, ramp, width)}" in block


def slew_points(rise, fall, cases_=(Case(0, (0, 1)),)):
    """Points of X at every load, with the given slew on the rising and the falling edge of each case."""
    found = {}
    for number, case in enumerate(cases_):
        for event, slews in (("rise", rise), ("fall", fall)):
            for load, slew in enumerate(slews):
                found[case, "X", event, 0, load] = Point(0.1, slew[number] if isinstance(slew, tuple) else slew, 0.0)
    return found


@pytest.mark.parametrize("rise, fall", [([0.1, 3.0], [0.2, 4.0]), ([0.2, 4.0], [0.1, 3.0])])
def test_partner_load_takes_the_larger_slew_of_either_edge(monkeypatch, rise, fall):
    monkeypatch.setattr(characterise, "LOADS", (0.01, 0.02))
    assert characterise.worst_slews(slew_points(rise, fall), "X") == [0.2, 4.0]


@pytest.mark.parametrize("first, second", [((0.1, 0.2), (3.0, 4.0)), ((0.2, 0.1), (4.0, 3.0))])
def test_partner_load_takes_the_larger_slew_of_either_case(monkeypatch, first, second):
    monkeypatch.setattr(characterise, "LOADS", (0.01, 0.02))
    both = (Case(0, (0, 1)), Case(0, (0, 0)))
    assert characterise.worst_slews(slew_points([first, second], [0.0, 0.0], both), "X") == [0.2, 4.0]


def test_partner_load_without_a_slew_at_some_load_fails(monkeypatch):
    monkeypatch.setattr(characterise, "LOADS", (0.01, 0.02, 0.04))
    with pytest.raises(CharacteriseError, match="no slew of X at the load of 0.04 pF"):
        characterise.worst_slews(slew_points([0.1, 3.0], [0.2, 4.0]), "X")


# pacing

def test_every_slew_of_the_grid_fits_the_pacing_sources_in_short_lines():
    for slew in characterise.SLEWS:
        times = characterise.pace(slew)
        assert times == sorted(times)
        for pacer in range(characterise.PACERS):
            chunk = times[pacer * characterise.PACER_CORNERS:(pacer + 1) * characterise.PACER_CORNERS]
            assert len(" ".join(f"{characterise.g(time)}n 0" for time in chunk)) < 4000


def test_slew_that_needs_more_pacing_corners_than_the_sources_hold_fails(monkeypatch):
    slew = characterise.SLEWS[-1]
    needed = len(characterise.pace(slew))
    monkeypatch.setattr(characterise, "PACER_CORNERS", needed // characterise.PACERS)
    with pytest.raises(CharacteriseError, match="pacing corners"):
        characterise.pace(slew)


# reading the run

def small_grid(monkeypatch):
    monkeypatch.setattr(characterise, "SLEWS", (0.4,))
    monkeypatch.setattr(characterise, "LOADS", (0.001, 0.01))
    monkeypatch.setattr(characterise, "CAPACITANCE_SLEW", 0)


def clean_figures(names, vdd=3.3):
    """Each figure as a clean run would print it, with every loaded partner falling."""
    figures = {}
    for name in names:
        base, _, kind = name.rpartition("_")
        if kind == "points":
            figures[name] = 10000.0
        elif kind == "delay":
            figures[name] = 1e-10
        elif kind == "slew":
            figures[name] = 5e-11
        elif kind == "charge":
            figures[name] = -2e-14
        elif kind == "rest":
            figures[name] = -1e-9
        elif kind in ("begin", "end"):
            rising = base.endswith("_rise")
            figures[name] = vdd if (kind == "end") == rising else 0.0
    return figures


def inverter_figures(monkeypatch, vdd=3.3):
    """Figures of one slew and two loads of the inverter, each as a clean run would print them."""
    small_grid(monkeypatch)
    inverter = cell(INV)
    case = characterise.cases(inverter)[0]
    _, names = characterise.transient(inverter, case, 0, 0.4, vdd)
    return inverter, clean_figures(names, vdd)


def test_clean_figures_give_delay_slew_and_energy(monkeypatch):
    inverter, figures = inverter_figures(monkeypatch)
    found = characterise.results(inverter, TT, figures)
    point = found[characterise.cases(inverter)[0], "Y", "fall", 0, 1]
    assert point.delay == pytest.approx(0.1)
    assert point.slew == pytest.approx(0.05)
    # Y rises here: 20 fC less 1 nA over the window less 10 fF x 3.3 V, times 3.3 V
    width = characterise.window(0.4)[1] * 1e-9
    assert point.energy == pytest.approx((2e-14 - 1e-9 * width - 1e-14 * 3.3) * 3.3 * 1e12)


def and2_figures(monkeypatch, vdd=3.3):
    small_grid(monkeypatch)
    and2 = cell(AND2)
    names = []
    for case in characterise.cases(and2):
        names += characterise.transient(and2, case, 0, 0.4, vdd, PARTNER)[1]
    return and2, characterise.cases(and2)[0], clean_figures(names, vdd)


def test_each_output_of_a_dcvsl_event_holds_half_its_energy(monkeypatch):
    and2, case, figures = and2_figures(monkeypatch)
    found = characterise.results(and2, TT, figures, PARTNER)
    width = characterise.window(0.4)[1] * 1e-9
    # A rises with B high: X rises into its 10 fF while X_N falls
    rising = (2e-14 - 1e-9 * width - 1e-14 * 3.3) * 3.3 * 1e12
    falling = (2e-14 - 1e-9 * width) * 3.3 * 1e12
    assert found[case, "X", "rise", 0, 1].energy == pytest.approx(rising / 2)
    assert found[case, "X_N", "rise", 0, 1].energy == pytest.approx(falling / 2)
    assert found[case, "X", "fall", 0, 1].energy == pytest.approx(falling / 2)
    assert found[case, "X_N", "fall", 0, 1].energy == pytest.approx(rising / 2)


def test_charge_of_a_rising_partner_load_is_not_counted_as_energy(monkeypatch):
    and2, case, figures = and2_figures(monkeypatch)
    begin = next(name for name in figures if name.startswith(case.label(and2)) and name.endswith("_x_k1_rise_x_n_begin"))
    figures[begin], figures[begin.replace("_begin", "_end")] = 0.0, 3.3
    found = characterise.results(and2, TT, figures, PARTNER)
    width = characterise.window(0.4)[1] * 1e-9
    assert found[case, "X", "rise", 0, 1].energy == pytest.approx((2e-14 - 1e-9 * width - 1e-14 * 3.3 - 0.23e-12 * 3.3) * 3.3 * 1e12 / 2)


@pytest.mark.parametrize("off, fails", [(characterise.SETTLED * 3.3 * 0.99, False), (characterise.SETTLED * 3.3 * 1.01, True)])
def test_output_just_past_settled_at_the_end_of_its_window_fails(monkeypatch, off, fails):
    inverter, figures = inverter_figures(monkeypatch)
    name = next(name for name in figures if name.endswith("k1_rise_end"))
    figures[name] = 3.3 - off
    if fails:
        with pytest.raises(CharacteriseError, match="not at its rail"):
            characterise.results(inverter, TT, figures)
    else:
        characterise.results(inverter, TT, figures)


def test_output_slew_of_zero_fails(monkeypatch):
    inverter, figures = inverter_figures(monkeypatch)
    figures[next(name for name in figures if name.endswith("_slew"))] = 0.0
    with pytest.raises(CharacteriseError, match="slew that is not positive"):
        characterise.results(inverter, TT, figures)


def test_transient_with_fewer_points_than_pacing_corners_fails(monkeypatch):
    inverter, figures = inverter_figures(monkeypatch)
    name = next(name for name in figures if name.endswith("_points"))
    figures[name] = len(characterise.pace(0.4)) - 1
    with pytest.raises(CharacteriseError, match="pacing corners"):
        characterise.check_paced(inverter, figures)


NAMES = ["a_s0_y_k0_rise_delay", "a_s0_y_k0_rise_slew"]


def test_missing_figure_fails():
    with pytest.raises(CharacteriseError, match="no value for 1 of 2 measurements: a_s0_y_k0_rise_slew"):
        characterise.read_figures("a_s0_y_k0_rise_delay = 1.2e-10\n", NAMES)


def test_empty_output_fails():
    with pytest.raises(CharacteriseError, match="no value for 2 of 2"):
        characterise.read_figures("", NAMES)


@pytest.mark.parametrize("line", ["a_s0_y_k0_rise_slew = 1.2.3e-10", "a_s0_y_k0_rise_slew = nan", "a_s0_y_k0_rise_slew = 4e-11 4e-11"])
def test_garbled_figure_fails(line):
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_figures(f"a_s0_y_k0_rise_delay = 1.2e-10\n{line}\n", NAMES)


def test_figure_the_deck_did_not_ask_for_fails():
    text = "a_s0_y_k0_rise_delay = 1.2e-10\na_s0_y_k0_rise_slew = 4e-11\nb_s0_y_k0_rise_slew = 4e-11\n"
    with pytest.raises(CharacteriseError, match="does not ask for"):
        characterise.read_figures(text, NAMES)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n"])
def test_run_that_prints_nothing_fails(tmp_path, monkeypatch, text):
    root = project(tmp_path, ROOT / "build" / "extracted" / f"{INV}.spice")
    monkeypatch.setattr(spice, "run", lambda deck, folder: text)
    with pytest.raises(CharacteriseError, match="printed no value"):
        characterise.characterise(INV, TT, root, tmp_path / "run")


@pytest.mark.parametrize(
    "text, says",
    [
        ("", "printed no value"),
        ("a_b1_s6_points = 900\na_b1_s6_x_k0_rise_delay = 1.2e-10 3e-10\n", "garbled"),
        ("a_b1_s6_points = nan\n", "garbled"),
    ],
)
def test_partner_run_with_a_missing_or_garbled_output_fails(tmp_path, monkeypatch, text, says):
    root = project(tmp_path, ROOT / "build" / "extracted" / f"{AND2}.spice", AND2)
    folders = []
    monkeypatch.setattr(spice, "run", lambda deck, folder: folders.append(folder) or text)
    with pytest.raises(CharacteriseError, match=says):
        characterise.characterise(AND2, TT, root, tmp_path / "run")
    assert folders == [tmp_path / "run" / "partner"]


def test_leakage_state_with_an_output_off_its_level_fails():
    inverter = cell(INV)
    figures = {"leakage_a1": -3e-12, "leakage_a1_y": 1.0, "leakage_a0": -7e-12, "leakage_a0_y": 3.3}
    with pytest.raises(CharacteriseError, match="not at its level in leakage_a1"):
        characterise.leakages(inverter, TT, figures)


def test_supply_that_takes_current_fails():
    inverter = cell(INV)
    figures = {"leakage_a1": 3e-12, "leakage_a1_y": 0.0, "leakage_a0": -7e-12, "leakage_a0_y": 3.3}
    with pytest.raises(CharacteriseError, match="takes current"):
        characterise.leakages(inverter, TT, figures)


def project(folder, netlist, name=INV):
    """A project root with one cell's LEF and extracted netlist, or its schematic where the netlist is missing."""
    (folder / "build" / "views").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{name}.lef", folder / "build" / "views" / f"{name}.lef")
    if netlist.is_file():
        shutil.copy(netlist, folder / "build" / "extracted" / f"{name}.spice")
    else:
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder / "build" / "extracted" / f"{name}.spice")
    return folder


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "build" / "views").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{INV}.lef", tmp_path / "build" / "views" / f"{INV}.lef")
    with pytest.raises(CharacteriseError, match="extracted netlist .* is missing"):
        characterise.characterise(INV, TT, tmp_path, tmp_path / "run")


def test_measure_that_fails_in_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "SLEWS", (0.4,))
    monkeypatch.setattr(characterise, "LOADS", (0.0, 0.01))
    monkeypatch.setattr(characterise, "CAPACITANCE_SLEW", 0)
    root = project(tmp_path, CASES / "stuck_inverter.spice")
    with pytest.raises(CharacteriseError, match="failed"):
        characterise.characterise(INV, TT, root, tmp_path / "run")
    assert "failed!" in (tmp_path / "run" / spice.LOG).read_text()


def test_dcvsl_cell_runs_its_partner_run_and_then_its_tables(tmp_path, monkeypatch):
    small_grid(monkeypatch)
    root = project(tmp_path, tmp_path / "none.spice", AND2)
    _, found = characterise.characterise(AND2, TT, root, tmp_path / "run")
    # no slew reaches max_transition within 10 fF, so each partner load is the last load
    assert found["partner"] == {"X": 0.01, "X_N": 0.01}
    assert found["max_capacitance"] == {"X": 0.01, "X_N": 0.01}
    assert "cg0rk1_x_n g0rk1_x_n 0 0.01p" in (tmp_path / "run" / spice.DECK).read_text().splitlines()
    assert "cg0rk1_x_n" not in (tmp_path / "run" / "partner" / spice.DECK).read_text()
    rise = next(arc for arc in found["arcs"] if (arc.output, arc.related) == ("X", "A")).rise[0][1].energy
    fall = next(arc for arc in found["arcs"] if (arc.output, arc.related) == ("X_N", "A")).fall[0][1].energy
    # the two halves of one event, into equal loads
    assert rise > 0 and rise == pytest.approx(fall, rel=0.1)


# Liberty

def measured_of(cell_):
    points = uniform_points(cell_)
    arcs = characterise.arcs(cell_, points)
    return {
        "leakage": {state: 0.01 * (number + 1) for number, state in enumerate(characterise.states(cell_))},
        "arcs": arcs,
        "capacitance": {(pin, edge): 0.002 for pin in cell_.inputs for edge in characterise.EVENTS},
        "max_capacitance": {output: 0.2 for output in cell_.outputs},
    }


@pytest.fixture(scope="module")
def written():
    cells = [cell(name) for name in (INV, AND2, XOR2, TAP)]
    tie = cell(TIE)
    tie_found = {"leakage": {(): 1e-6}, "arcs": [], "capacitance": {}, "max_capacitance": {"HI": 0.4, "LO": 0.7}}
    pairs = [(entry, measured_of(entry) if entry.outputs else {}) for entry in cells] + [(tie, tie_found)]
    text = characterise.liberty_text(TT, pairs)
    return text, parse_liberty(text), {entry.name: found for entry, found in pairs}


def group(parent, kind, name):
    return next(entry for entry in parent.groups if entry.group_name == kind and entry.args and entry.args[0] == name)


def text_of(value):
    return getattr(value, "value", value)


def test_library_names_its_generator_in_its_first_line(written):
    text, _, _ = written
    assert text.splitlines()[0].startswith("/* etchloop_hv__tt_025C_3v30.lib, written by etchloop.characterise")


def test_header_states_units_thresholds_and_the_ramp(written):
    _, library, _ = written
    assert library.args == ["etchloop_hv__tt_025C_3v30"]
    assert text_of(library["time_unit"]) == "1ns"
    assert text_of(library["leakage_power_unit"]) == "1nW"
    assert "each output's rise_power and fall_power hold an equal share" in text_of(library["comment"])
    assert library["slew_lower_threshold_pct_rise"] == 20.0
    assert library["slew_upper_threshold_pct_fall"] == 80.0
    assert library["input_threshold_pct_rise"] == 50.0
    assert library["nom_voltage"] == 3.3
    waveform = library.get_group("normalized_driver_waveform")
    times = waveform.get_array("values")
    assert times[-1][-1] == pytest.approx(characterise.SLEWS[-1] / 0.6, rel=1e-5)
    assert times[0][2] == pytest.approx(characterise.SLEWS[0] / 0.6 / 2, rel=1e-5)


def test_power_tables_name_the_slew_that_report_power_takes(written):
    # OpenSTA's report_power refuses a power table whose slew is input_net_transition
    _, library, _ = written
    power = library.get_group("power_lut_template", "energy_template_7x7")
    delay = library.get_group("lu_table_template", "delay_template_7x7")
    assert text_of(power["variable_1"]) == "input_transition_time"
    assert text_of(delay["variable_1"]) == "input_net_transition"


def test_tables_read_back_as_written(written):
    _, library, pairs = written
    arc = next(arc for arc in pairs[XOR2]["arcs"] if (arc.output, arc.related, arc.when) == ("X", "A_N", "B"))
    pin = group(group(library, "cell", XOR2), "pin", "X")
    timing = next(entry for entry in pin.get_groups("timing") if text_of(entry["related_pin"]) == "A_N" and text_of(entry["when"]) == "B")
    assert timing["timing_sense"] == "positive_unate"
    delays = timing.get_group("cell_rise").get_array("values")
    assert delays.shape == (7, 7)
    assert delays[3][4] == pytest.approx(arc.rise[3][4].delay, rel=1e-5)
    slews = timing.get_group("fall_transition").get_array("values")
    assert slews[6][0] == pytest.approx(arc.fall[6][0].slew, rel=1e-5)
    power = next(entry for entry in pin.get_groups("internal_power") if text_of(entry["related_pin"]) == "A_N" and text_of(entry["when"]) == "B")
    assert power.get_group("rise_power").get_array("values")[0][6] == pytest.approx(arc.rise[0][6].energy, rel=1e-5)


def test_pins_functions_and_leakage_states_read_back(written):
    _, library, _ = written
    and2 = group(library, "cell", AND2)
    assert and2["area"] == pytest.approx(29.304)
    assert text_of(group(and2, "pin", "X")["function"]) == "(A&B)"
    assert text_of(group(and2, "pin", "X_N")["function"]) == "(!(A&B))"
    assert group(and2, "pin", "A_N")["capacitance"] == pytest.approx(0.002)
    conditions = {text_of(entry["when"]) for entry in and2.get_groups("leakage_power")}
    assert conditions == {"A&!A_N&B&!B_N", "A&!A_N&!B&B_N", "!A&A_N&B&!B_N", "!A&A_N&!B&B_N"}
    assert and2["cell_leakage_power"] == pytest.approx(0.025)
    tie = group(library, "cell", TIE)
    assert text_of(group(tie, "pin", "HI")["function"]) == "1"
    assert group(tie, "pin", "LO")["max_capacitance"] == pytest.approx(0.7)


def test_physical_cell_has_its_area_and_no_signal_pin(written):
    _, library, _ = written
    tap = group(library, "cell", TAP)
    assert tap["area"] == pytest.approx(5.8608)
    assert tap.get_groups("pin") == []
    assert {entry.args[0] for entry in tap.get_groups("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}


def test_unreadable_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(characterise.liberty_text(TT, [(cell(TAP), {})])[:-40])
    with pytest.raises(CharacteriseError, match="cannot be read"):
        characterise.read_liberty(path)
    with pytest.raises(CharacteriseError, match="is missing"):
        characterise.read_liberty(tmp_path / "none.lib")


# the grid between its points

def test_refined_grid_adds_the_middle_of_every_interval():
    assert characterise.refined((0.0, 0.1, 0.4)) == (0.0, 0.05, 0.1, 0.25, 0.4)


def test_plane_interpolates_without_error_between_its_points():
    rows = [[0.1 * slew + 0.01 * load for load in range(5)] for slew in range(5)]
    assert all(simulated == pytest.approx(interpolated) for _, _, simulated, interpolated in characterise.between(rows))
    assert len(characterise.between(rows)) == 25 - 9


def test_bend_between_points_shows_as_the_interpolation_error():
    rows = [[0.0, 0.0, 0.0], [0.0, 0.3, 0.0], [0.0, 0.0, 0.0]]
    found = {(index, load): (simulated, interpolated) for index, load, simulated, interpolated in characterise.between(rows)}
    assert found[1, 1] == (0.3, 0.0)
    assert found[0, 1] == (0.0, 0.0)


def test_refined_table_of_even_size_fails():
    with pytest.raises(CharacteriseError, match="odd number"):
        characterise.between([[0.1, 0.2], [0.3, 0.4]])
